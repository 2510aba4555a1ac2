# sizes.tcl -- the lab 7 reference replica timer, in um.  Read by draw.tcl
# (schematics) and layout/gen_layout.tcl (layout), so the two views cannot
# drift apart.  nfet L = 0.15, pfet L = 0.35; W is a device's total width,
# nf its fingers (the layout's).  The reasoning and the measured figures are
# in ../hand-analysis.md.
#
# rows     replica column height: the array's 16 rows
# k        replica cells whose wordline is WLEN (rows 0 .. k-1); the other
#          rows' wordlines are tied to VSS
# rbl_pch  MP_RBL, the replica bitline's precharge pfet (gate PCHB): wp, nf
# sae_drv  the SAE driver, one inverter from the replica bitline:
#          MP_SAE wp (nfp fingers), MN_SAE wn (nfn fingers)
set sizes {
    rows     16
    k        11
    rbl_pch  {wp 36.0 nf 6}
    sae_drv  {wp 72.0 nfp 12 wn 38.0 nfn 8}
}
