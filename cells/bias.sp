* ---------------------------------------------------------------------------
* bias.sp: bias generator with start-up, flat over temperature
* ---------------------------------------------------------------------------
.subckt bias nbias pbias en vdd vss

* enable inverter
Nenb_n    enb   en    vss   vss   nmos_lvt  l=20n  nfin=1
Nenb_p    enb   en    vdd   vdd   pmos_lvt  l=20n  nfin=1

* mirror
Nmir_a    na    pg    vdd   vdd   pmos_lvt  l=40n  nfin=32   ; weak inversion, saturated at 0.2 V drop
Nmir_b    x     pg    vdd   vdd   pmos_lvt  l=40n  nfin=32
Nmir_n    nbias pg    vdd   vdd   pmos_lvt  l=40n  nfin=32

* core
* Long devices keep a single crossing of the constant-gm curves. With the 40n diode
* as the core the curves nearly coincide at ss and 125 C, and Iref runs away.
* The resistors across both amplifier inputs add Vgs/R to the constant-gm current.
* The sum falls with temperature, because the ring runs faster when hot at a given
* current, and a constant-gm current alone left the bands short at the crossings.
Rshift_a  na    ncore {5.6k*rscale}                         ; lifts na to the nbias level
Ncore_d   ncore ncore vss   vss   nmos_lvt  l=200n nfin=32
Rctat_a   ncore vss   {14k*rscale}                          ; 16 uA of the 20 at tt
Rshift_b  x     xk    {5.6k*rscale}                         ; same drop as Rshift_a
Ncore_k   xk    ncore rs    vss   nmos_lvt  l=200n nfin=128  ; 4x the core diode
Rset      rs    vss   {14k*rscale}                          ; 3 uA of constant-gm current at tt
Rctat_b   xk    vss   {14k*rscale}                          ; same as Rctat_a

* drain equaliser
* The amplifier holds xk at ncore, so na, x and nbias sit at one level and every
* mirror device sees the same drop. It senses below the shift resistors so that its
* input stays in range at 3x Iref, where it would otherwise latch the loop high.
* Its tail copies nbias, because the core diode carries only the constant-gm part.
Nota_tail ot    nbias vss   vss   nmos_lvt  l=40n  nfin=1    ; 5 uA at tt
Nota_a    oa    xk    ot    vss   nmos_slvt l=40n  nfin=8    ; low density, inputs near 0.25 V
Nota_b    pg    ncore ot    vss   nmos_slvt l=40n  nfin=8
Nota_la   oa    oa    vdd   vdd   pmos_lvt  l=40n  nfin=2
Nota_lb   pg    oa    vdd   vdd   pmos_lvt  l=40n  nfin=2
Cpg       pg    vdd   {20f*cscale}                          ; holds the mirror Vsg through fast supply steps

* nbias output
Nref_d    nbias nbias vss   vss   nmos_lvt  l=40n  nfin=4   ; the diode that other cells mirror

* pbias output
* The sink is cascoded because its drain follows vdd. At ss only 0.22 V is left under
* the pbias diode, so both devices run near the edge of saturation there.
Npb_mir   pc    nbias vss   vss   nmos_lvt  l=40n  nfin=4   ; copies nbias, the whole current
Npb_cas   pbias nbias pc    vss   nmos_slvt l=40n  nfin=64
Npb_d     pbias pbias vdd   vdd   pmos_lvt  l=40n  nfin=4   ; the diode that other cells mirror

* start-up
Nst_pu    st    enb   vdd   vdd   pmos_rvt  l=1u   nfin=1   ; about 2 uA at ff, weaker than the detector
Nst_det   st    ncore vss   vss   nmos_lvt  l=40n  nfin=16  ; the core carries 2 to 5 uA
Nst_kick  pg    st    vss   vss   nmos_lvt  l=20n  nfin=1

* disable
Ndis_n    nbias enb   vss   vss   nmos_lvt  l=20n  nfin=2
Ndis_c    ncore enb   vss   vss   nmos_lvt  l=20n  nfin=2
Ndis_st   st    enb   vss   vss   nmos_lvt  l=20n  nfin=1
Ndis_pg   pg    en    vdd   vdd   pmos_lvt  l=20n  nfin=2
Ndis_pb   pbias en    vdd   vdd   pmos_lvt  l=20n  nfin=2

* decoupling
Cdec_n    nbias vss   {50f*cscale}
Cdec_p    pbias vdd   {20f*cscale}

* wire loads
Cw_enb    enb   vss   {cwire*cscale}
Cw_pg     pg    vss   {cwire*cscale}
Cw_na     na    vss   {cwire*cscale}
Cw_ncore  ncore vss   {cwire*cscale}
Cw_x      x     vss   {cwire*cscale}
Cw_xk     xk    vss   {cwire*cscale}
Cw_rs     rs    vss   {cwire*cscale}
Cw_ot     ot    vss   {cwire*cscale}
Cw_oa     oa    vss   {cwire*cscale}
Cw_pc     pc    vss   {cwire*cscale}
Cw_st     st    vss   {cwire*cscale}
Cw_nbias  nbias vss   {cwire*cscale}
Cw_pbias  pbias vss   {cwire*cscale}

.ends bias
