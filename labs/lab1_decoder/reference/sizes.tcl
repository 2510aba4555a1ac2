# sizes.tcl -- device sizes of the lab 1 reference decoder, in um (W; all
# nf = 1).  Read by draw.tcl (schematics) and layout/gen_layout.tcl (layout),
# so the two views cannot drift apart.  nfet L = 0.15, pfet L = 0.35.
# The reasoning and the measured delays are in ../hand-analysis.md.
#
# pd_nand2    predecoder NAND2 of two address rails (active-low output)
#   wp        each of the two parallel pull-ups
#   wn        each of the two series pull-downs
# pd_inv      predecoder inverter: drives the predecoded line P or Q
# row_driver  NAND2 (P, Q) into the wordline inverter
#   wpa wpb   NAND pull-ups on P (MPA) and Q (MPB)
#   wna       NAND pull-down on P (MNA, at the NAND output)
#   wnb       NAND pull-down on Q (MNB, at VSS); its drain F is shared by the
#             two rows of a Q group that sit in the same driver column, so a
#             selected row discharges through both rows' MNB (2 x wnb)
#   wpwl wnwl the wordline inverter MP_WL / MN_WL
set sizes {
    pd_nand2   {wp 3.9 wn 3.0}
    pd_inv     {wp 5.7 wn 4.2}
    row_driver {wpa 0.84 wpb 2.0 wna 1.55 wnb 1.55 wpwl 4.0 wnwl 2.1}
}
