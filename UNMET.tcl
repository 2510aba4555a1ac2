# UNMET.tcl -- the unmet list: every figure of a lab's table that its
# reference does not meet yet (row, view, PVT point, best figure measured,
# limit) and every part of the course brief that is not built yet.
#
# It is empty only when everything the brief asks for is built and met.
# CI prints it (`tclsh bin/mice unmet`), and the tests hold it to the truth
# both ways: a reference's failing row or check that is not here fails CI
# (tests/proof.tcl), and so does an item here that now passes or whose best
# figure is not today's measurement; a part of the brief that is missing
# and not here, or here and built, fails tests/05_unmet.test.  Read by
# lib/mice/unmet.tcl.
#
# No release is cut while this list holds a figure or an unbuilt part.  A
# figure may stand at a release only when the lab's hand analysis records
# why it is out of reach and three attempts to reach it; it stays printed
# here with its best figure.  A limit is never eased to take a row off:
# the table was fixed at the first milestone.
#
# Points are short-set keys (process_TEMPC_VDDV); CI grades the short set
# (tt 27 C and each lab's two extremes), so the figures here are the ones
# CI measures.  The nine-point grade (`make test-full`, `make grade`) may
# show further points of the same rows.

# ---- lab 1: the decoder's ff delay (hand-analysis.md, sections 5 and 5b:
# the limits fixed at the first milestone; four recorded attempts)
figure {lab 1 row t_wl_rise view extracted point ff_85C_1p2V best 487 limit 480 unit ps
        note "extracted layout 1.5 % over; schematic 358 ps passes"}
figure {lab 1 row t_wl_fall view extracted point ff_85C_1p2V best 486 limit 480 unit ps
        note "extracted layout 1.3 % over; schematic 377 ps passes"}

# ---- lab 4: the mux lag under the one-hot bench (hand-analysis.md, section 9)
figure {lab 4 row t_mux view extracted point ff_85C_1p2V best 120 limit 100 unit ps
        note "the other three columns swing the opposite bitline and couple through the off pass pfets; schematic 85.7 ps passes"}

# ---- lab 5: the slice on its extracted layout (hand-analysis.md, sections
# 9 and 10: where the read's time goes, the what-if runs, the ctrl_buf
# resize tried and not adopted, a bound for ss with lab 1's decoder)
figure {lab 5 row t_access view extracted point tt_27C_1p2V best 925 limit 800 unit ps
        note "schematic 526 ps; data lines 19 fF, wordlines 23 fF of wire; the read after the wordline is 0.45-0.61 ns extracted against 0.24 ns"}
figure {lab 5 row t_access view extracted point ss_85C_1p2V best 1302 limit 990 unit ps
        note "schematic 689 ps; the best what-if (no data-line wire, stronger precharge and wordline drivers) still 1107 ps"}
figure {lab 5 row t_access view extracted point ff_85C_1p2V best 817 limit 680 unit ps
        note "schematic 526 ps"}
figure {lab 5 row pattern view extracted point ss_85C_1p2V best 88.1 limit 100 unit mV
        note "the brief's write-and-read pattern: cycle 6 (row 0, select 3) reads 88 mV at the sample; the data lines start the read unequalised (section 10)"}

# ---- lab 5's hand-over as IP, on its extracted view
unbuilt {kind view lab 5 what "lab 5's Liberty view characterised on the extracted layout"
         note "the characterisation's read deck ends before the extracted slice's far data line (group 3) has swung to 20 % of VDD at ss 85 C, and its awake idle current is still falling 3 ns after the last edge (tt 27 C: 1.7 then 1.0 uA), so only ff 85 C characterises; the committed views (labs/lab5_slice/handover/) are the schematic view's, marked not signed off (make liberty WRITE=1 VIEW=schematic)"}

# ---- next term's labs (the brief: "Next term adds ... replica-timing ...
# and a duty-cycle lab with a retention-voltage bench")
unbuilt {kind lab lab 7 what "lab 7, replica timing: the four bench parts (bias, stimuli, extraction, table), grading, proof cases"
         note "next term; the reference circuit and its layout are in labs/lab7_replica_timing/reference, with a hand analysis"}
unbuilt {kind lab lab 8 what "lab 8, duty cycle with a retention-voltage bench: the four bench parts, grading, proof cases"
         note "next term; the reference array and its layout are in labs/lab8_retention/reference, with a hand analysis"}
