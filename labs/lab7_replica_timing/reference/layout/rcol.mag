magic
tech sky130A
magscale 1 2
timestamp 1797452840
<< checkpaint >>
rect -1293 -1260 2089 5916
use replica_cell  r0
timestamp 1797452840
transform 1 0 0 0 1 216
box -33 -61 829 325
use replica_cell  r1
timestamp 1797452840
transform 1 0 0 0 -1 744
box -33 -61 829 325
use replica_cell  r2
timestamp 1797452840
transform 1 0 0 0 1 744
box -33 -61 829 325
use replica_cell  r3
timestamp 1797452840
transform 1 0 0 0 -1 1272
box -33 -61 829 325
use replica_cell  r4
timestamp 1797452840
transform 1 0 0 0 1 1272
box -33 -61 829 325
use replica_cell  r5
timestamp 1797452840
transform 1 0 0 0 -1 1800
box -33 -61 829 325
use replica_cell  r6
timestamp 1797452840
transform 1 0 0 0 1 1800
box -33 -61 829 325
use replica_cell  r7
timestamp 1797452840
transform 1 0 0 0 -1 2328
box -33 -61 829 325
use replica_cell  r8
timestamp 1797452840
transform 1 0 0 0 1 2328
box -33 -61 829 325
use replica_cell  r9
timestamp 1797452840
transform 1 0 0 0 -1 2856
box -33 -61 829 325
use replica_cell  r10
timestamp 1797452840
transform 1 0 0 0 1 2856
box -33 -61 829 325
use replica_cell  r11
timestamp 1797452840
transform 1 0 0 0 -1 3384
box -33 -61 829 325
use replica_cell  r12
timestamp 1797452840
transform 1 0 0 0 1 3384
box -33 -61 829 325
use replica_cell  r13
timestamp 1797452840
transform 1 0 0 0 -1 3912
box -33 -61 829 325
use replica_cell  r14
timestamp 1797452840
transform 1 0 0 0 1 3912
box -33 -61 829 325
use replica_cell  r15
timestamp 1797452840
transform 1 0 0 0 -1 4440
box -33 -61 829 325
use array_tap  tb
timestamp 1797405780
transform 1 0 0 0 1 0
box -33 0 829 216
use array_tap  tt
timestamp 1797405780
transform 1 0 0 0 -1 4656
box -33 0 829 216
<< properties >>
string FIXED_BBOX 0 0 1592 9312
<< end >>
