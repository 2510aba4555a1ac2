# milestone-limits.tcl -- the specification table of every lab as it was
# fixed at the first milestone: one entry per row of each lab that has its
# four bench parts.  tests/02_tables.test holds each lab's constraints.tcl
# to this record (an edit of either alone fails) and both to the figures
# it reads from shared/reference/course-brief.md.
#
# A limit is revised at most once, at the first milestone, from hand
# analysis; the table is fixed after that.  A row whose limit differs from
# the brief's figure carries its one revision:
#     revised {from BRIEF to LIMIT at 1 reason "hand-analysis.md, section N: ..."}
# A row has one `revised` key and a revision is one record: a second key,
# a list of revisions or a revision at another milestone fails the test.
#
# Tcl data, read in a safe interpreter:
#   row LAB ID {unit U bound max|min points full|{{PROC TEMP ?VDD?} ...}
#               limit {PROC|* L ...} brief FIGURE|"" note TEXT
#               ?views {VIEW ...}? ?revised {...}?}
# brief is the brief's own figure ("" where it gives none), note the words
# printed beside it.  views is given only where a row of a lab with a
# layout is not graded on both the schematic and the extracted view.

# ---- lab 1: 4-to-16 row decoder ------------------------------------------------
row 1 t_wl_rise {
    unit ps bound max points full
    limit {tt 600 ss 790 ff 480}
    brief 600 note "at tt"
    revised {from 600 to {tt 600 ss 790 ff 480} at 1
             reason "hand-analysis.md, section 5: the brief's 600 ps holds at tt; ss and ff scale it by the corner's pfet drive"}
}
row 1 t_wl_fall {
    unit ps bound max points full
    limit {tt 600 ss 790 ff 480}
    brief 600 note "at tt"
    revised {from 600 to {tt 600 ss 790 ff 480} at 1
             reason "hand-analysis.md, section 5: as for the rise"}
}
row 1 wl_high {unit % bound min points full limit {* 95} brief "" note ""}
row 1 wl_low  {unit % bound max points full limit {* 5}  brief "" note ""}

# ---- lab 2: bitline precharge and equalise ---------------------------------------
row 2 t_eq  {unit ps bound max points full limit {* 300} brief 300 note ""}
row 2 v_pch {unit % bound min points full limit {* 95} brief "" note ""}

# ---- lab 3: write driver -----------------------------------------------------------
row 3 t_low {unit ps bound max points full limit {* 500} brief 500 note ""}
row 3 wr_trip {
    unit ps bound max points {{ss -40 1.08} {ss 27 1.08} {ss 85 1.08}}
    limit {ss 500}
    brief "" note "succeeds at ss, 1.08 V"
}

# ---- lab 4: 4:1 column mux ---------------------------------------------------------
row 4 v_sense {unit mV bound min points full limit {* 100} brief 100 note ""}
row 4 t_mux   {unit ps bound max points full limit {* 100} brief "" note "no figure; the brief's 100 mV row"}

# ---- lab 5: 16x16 slice with sleep header ------------------------------------------
row 5 t_wake {unit ns bound max points full limit {* 5} brief 5 note ""}
row 5 i_sleep {
    unit nA bound max points full
    limit {tt 200 ss 200 ff 1000}
    brief 200 note "at tt, 27 C"
    revised {from 200 to {tt 200 ss 200 ff 1000} at 1
             reason "hand-analysis.md, section 3: the brief's 200 nA holds at tt and ss; at ff the standard-Vt header's own subthreshold current at 85 C sets 1 uA"}
}
row 5 pattern  {unit mV bound min points full limit {* 100} brief "" note "the pattern passes"}
row 5 t_access {unit ps bound max points full limit {tt 800 ss 990 ff 680} brief "" note "lab 1's 600 ps + lab 4's sense"}

# ---- lab 6: latch-type sense amplifier ---------------------------------------------
row 6 t_resolve {unit ps bound max points full limit {* 500} brief "" note "no figure; the reads get the brief's 100 mV (lab 4)"}
row 6 v_read    {unit % bound min points full limit {* 90} brief "" note "no figure; +-100 mV is the brief's lab 4 swing"}
row 6 memory    {unit % bound min points full limit {* 50} brief "" note "no figure; the offset search's own check"}
row 6 offset    {unit mV bound max points full limit {* 10} brief "" note "no figure; bitline swing against sense offset"}
