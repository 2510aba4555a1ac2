# stimuli.tcl -- Lab 2 stimulus at the ports: the precharge control PCHB
# (active low), in steps of 500 ps.  One description: the grader renders it
# as ngspice sources and as the Icarus testbench of the behavioural model.
#
#   step 0 (t = 0)  PCHB = 0   precharged start (a defined initial state)
#   step 1          PCHB = 1   released; the bench writer pulls BL to 0
#   step 2          PCHB = 0   precharge A: BL from 0, BLB from VDD     (graded)
#   step 3          PCHB = 1   released; the bench writer pulls BLB to 0
#   step 4          PCHB = 0   precharge B: BLB from 0, BL from VDD     (graded)
#   step 5          PCHB = 1   end of precharge B
#
# A precharge pulse is one step: 500 ps, the course's precharge phase
# (hand-analysis.md section 3).  MEAS is "" on graded steps and "* "
# elsewhere: the extraction template puts it in front of its lines, so
# other steps measure nothing.

stimulus [dict create \
    period 0.5e-9 \
    edge 50e-12 \
    start 0.5e-9 \
    ports {PCHB} \
    driver bench_drv \
    steps [list \
        [dict create drive {PCHB 0}] \
        [dict create drive {PCHB 1} MEAS "* "] \
        [dict create drive {PCHB 0} MEAS ""] \
        [dict create drive {PCHB 1} MEAS "* "] \
        [dict create drive {PCHB 0} MEAS ""] \
        [dict create drive {PCHB 1} MEAS "* "]]]
