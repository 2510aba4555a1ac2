# The unmet list

Every figure of a lab's table that its reference does not meet yet (row,
view, PVT point, best figure measured, limit) and every part of the course
brief that is not built yet. It is empty only when everything the brief
asks for is built and met.

CI prints it (`tclsh bin/mice unmet`, before and after the tests), and the
tests hold it to the truth both ways: a reference's failing row or check
that is not here fails CI (`tests/proof.tcl`, the `1N` tests), and so does
an item here that now passes or whose best figure is not today's
measurement; a part of the brief that is missing and not here, or here and
built, fails `tests/05_unmet.test`. Read by `lib/mice/unmet.tcl`: only the
three tables below are data (one item a row; a `|` inside a cell is written
`\|`); the prose is not read.

No release is cut while this list holds a figure or an unbuilt part. A
figure may stand at a release only when the lab's hand analysis records
why it is out of reach and three attempts to reach it; it stays printed
here with its best figure. A limit is never eased to take a row off: the
table was fixed at the first milestone.

Points are short-set keys (process_TEMPC_VDDV); CI grades the short set
(tt 27 °C and each lab's two extremes), so the figures here are the ones
CI measures. The nine-point grade (`make test-full`, `make grade`) may
show further points of the same rows.

## Figures not met

Where each stands and what was tried: lab 1, `labs/lab1_decoder/hand-analysis.md`
sections 5 and 5b (the limits fixed at the first milestone; four recorded
attempts); lab 4, `labs/lab4_column_mux/hand-analysis.md` section 9 (the
mux lag under the one-hot bench); lab 5, `labs/lab5_slice/hand-analysis.md`
sections 9 and 10 (the slice on its extracted layout: where the read's time
goes, the what-if runs, the ctrl_buf resize tried and not adopted, a bound
for ss with lab 1's decoder).

| lab | row | view | point | best | limit | unit | note |
|---|---|---|---|---|---|---|---|
| 1 | t_wl_rise | extracted | ff_85C_1p2V | 487 | 480 | ps | extracted layout 1.5 % over; schematic 358 ps passes |
| 1 | t_wl_fall | extracted | ff_85C_1p2V | 486 | 480 | ps | extracted layout 1.3 % over; schematic 377 ps passes |
| 4 | t_mux | extracted | ff_85C_1p2V | 120 | 100 | ps | the other three columns swing the opposite bitline and couple through the off pass pfets; schematic 85.7 ps passes |
| 5 | t_access | extracted | tt_27C_1p2V | 925 | 800 | ps | schematic 526 ps; data lines 19 fF, wordlines 23 fF of wire; the read after the wordline is 0.45-0.61 ns extracted against 0.24 ns |
| 5 | t_access | extracted | ss_85C_1p2V | 1302 | 990 | ps | schematic 689 ps; the best what-if (no data-line wire, stronger precharge and wordline drivers) still 1107 ps |
| 5 | t_access | extracted | ff_85C_1p2V | 817 | 680 | ps | schematic 526 ps |
| 5 | pattern | extracted | ss_85C_1p2V | 88.1 | 100 | mV | the brief's write-and-read pattern: cycle 6 (row 0, select 3) reads 88 mV at the sample; the data lines start the read unequalised (section 10) |

## Checks failing

A check (drc, lvs, rules, pex, mc_*, handover ...) that a reference fails.

| lab | check | note |
|---|---|---|

## Parts of the brief not built

A lab without its four bench parts (kind `lab`), a view a lab does not
grade or hand over (`view`), a proof or planted fault with no generated
case (`fault`). Next term's labs are in the brief: "Next term adds ...
replica-timing ... and a duty-cycle lab with a retention-voltage bench".

| kind | lab | what | note |
|---|---|---|---|
| view | 5 | lab 5's Liberty view characterised on the extracted layout | the characterisation's read deck ends before the extracted slice's far data line (group 3) has swung to 20 % of VDD at ss 85 C, and its awake idle current is still falling 3 ns after the last edge (tt 27 C: 1.7 then 1.0 uA), so only ff 85 C characterises; the committed views (labs/lab5_slice/handover/) are the schematic view's, marked not signed off (make liberty WRITE=1 VIEW=schematic) |
| lab | 7 | lab 7, replica timing: the four bench parts (bias, stimuli, extraction, table), grading, proof cases | next term; the reference circuit and its layout are in labs/lab7_replica_timing/reference, with a hand analysis |
| lab | 8 | lab 8, duty cycle with a retention-voltage bench: the four bench parts, grading, proof cases | next term; the reference array and its layout are in labs/lab8_retention/reference, with a hand analysis |
