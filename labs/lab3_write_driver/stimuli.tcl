# stimuli.tcl -- Lab 3 stimulus at the ports: write enable WE and data D,
# in steps of 1 ns.  One description: the grader renders it as ngspice
# sources and as the Icarus testbench of the behavioural model.
#
#   step 0 (t = 0)  WE = 0, D = 1   idle; the bench cell holds Q = 1
#   step 1          D = 0           data set up, bitlines precharged
#   step 2          WE = 1          write 0: BL must fall, the cell flips to Q = 0   (graded)
#   step 3          WE = 0          write ends; the bench precharge restores BL
#   step 4          D = 1           data set up
#   step 5          WE = 1          write 1: BLB must fall, the cell flips to Q = 1  (graded)
#   step 6          WE = 0          write ends
#
# Keys for the extraction template: MEAS ("" on graded steps, "* " on the
# others, which comments their lines out), LOW (the bitline that must fall),
# HIGH (the one that must stay up), FLIP (FALL when Q must go from 1 to 0,
# RISE otherwise), QEND (the bench-cell node that must end low).

set idle [dict create MEAS "* " LOW BL HIGH BLB FLIP FALL QEND bench_q]
stimulus [dict create \
    period 1.0e-9 \
    edge 50e-12 \
    start 0.5e-9 \
    ports {WE D} \
    driver bench_drv \
    steps [list \
        [dict create drive {WE 0 D 1}] \
        [dict merge $idle [dict create drive {D 0}]] \
        [dict create drive {WE 1} MEAS "" LOW BL HIGH BLB FLIP FALL QEND bench_q] \
        [dict merge $idle [dict create drive {WE 0}]] \
        [dict merge $idle [dict create drive {D 1}]] \
        [dict create drive {WE 1} MEAS "" LOW BLB HIGH BL FLIP RISE QEND bench_qb] \
        [dict merge $idle [dict create drive {WE 0}]]]]
