# draft 2
def {
    title   "4:1 column mux"
    cell    colmux4
    ports   {SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
             BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SN SNB VDD VSS}
    devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    tstep   10p
    timeout 180
    short   {{tt 27} {ss 85} {ff -40}}
    mc      {process tt temp 27 first 1 n 30 rows {v_sense t_mux} yield 100}
}
row v_sense {
    quantity "differential at the sense nodes, right sign, 1 ns after wordline rise (50 %), smallest of four reads"
    measure  worst_diff
    unit     mV
    bound    min
    brief    100
    limit    {* 100}
    points   full
}
row t_mux {
    quantity "mux lag: selected bitline pair at 100 mV to sense nodes at 100 mV, worst of four reads"
    measure  worst_lag
    unit     ps
    bound    max
    brief    ""
    limit    {* 100}
    reason   draft
    points   full
}
proc worst_diff {M} {
    set out {}
    foreach n [dict keys $M dp_*] { lappend out [value $M $n] }
    foreach n [dict keys $M dn_*] { lappend out [expr {-[value $M $n]}] }
    tcl::mathfunc::min {*}$out
}
proc worst_lag {M} {
    set out {}
    foreach n [lsort [dict keys $M tsn_*]] {
        set k [string range $n 4 end]
        lappend out [expr {[value $M $n] - [value $M tbl_$k]}]
    }
    tcl::mathfunc::max {*}$out
}
