* ---------------------------------------------------------------------------
* ring.sp: two-stage quadrature ring with DACs and bank
* ---------------------------------------------------------------------------

.subckt ring_stage inp inn outp outn vt band3 band2 band1 band0 vdd vss

* input pair
Npair_p  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=96  ; minimum L, weak inversion, 0.2 V left for the tail at ss
Npair_n  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=96

* latch load
Ndiode_p  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=15  ; 2x L for flicker, low density lifts the common mode
Ndiode_n  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=15
Ncross_p  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=30  ; twice the diode, starts at every corner
Ncross_n  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=30

* tail, 16 matched instances
* rvt tails lift vt, so that the replica pair below the DAC keeps its drain
* in saturation at ff, where the tails' drain sits within 0.1 V of vt.
Ntail_0   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8  ; 2x L for flicker, copies average the offset
Ntail_1   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_2   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_3   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_4   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_5   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_6   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_7   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_8   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_9   tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_10  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_11  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_12  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_13  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_14  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8
Ntail_15  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=8

* fixed capacitance
* The capacitors return to vdd, the reference of the loads, so that a
* supply step moves the nodes without charging them.
Cfix_p  outp  vdd  {12.3f*cscale}
Cfix_n  outn  vdd  {12.3f*cscale}

* capacitor bank, a high band bit opens its switch
* An open node is held at the output's level by a resistor across its
* capacitor, switched in with the band bit. It then never rises above vdd,
* so the open switch stays off, and its parasitic divider leaves only a few
* millivolts across the resistor, so a resistor of kilohms loads the output
* far less than 1 Mohm to the supply did. The switches stay rvt, because slvt
* ones conducted above vdd while an opened node settles.
Cbank3_p  outp     bank3_p  {17.92f*cscale}
Cbank3_n  outn     bank3_n  {17.92f*cscale}
Rbank3_p  outp     hold3_p  {10k*rscale}                                      ; about 0.3 ns with the capacitor at ss
Nhold3_p  hold3_p  band3    bank3_p          vss  nmos_slvt  l=20n  nfin=16   ; under a quarter of the resistor at ss
Rbank3_n  outn     hold3_n  {10k*rscale}
Nhold3_n  hold3_n  band3    bank3_n          vss  nmos_slvt  l=20n  nfin=16
Nbank3_p  bank3_p  band3    vdd              vdd  pmos_rvt   l=20n  nfin=128  ; 130 ohm at ss, well below the capacitor
Nbank3_n  bank3_n  band3    vdd              vdd  pmos_rvt   l=20n  nfin=128

Cbank2_p  outp     bank2_p  {8.96f*cscale}
Cbank2_n  outn     bank2_n  {8.96f*cscale}
Rbank2_p  outp     hold2_p  {20k*rscale}                                      ; same time constant
Nhold2_p  hold2_p  band2    bank2_p          vss  nmos_slvt  l=20n  nfin=8    ; fins scale with the capacitor
Rbank2_n  outn     hold2_n  {20k*rscale}
Nhold2_n  hold2_n  band2    bank2_n          vss  nmos_slvt  l=20n  nfin=8
Nbank2_p  bank2_p  band2    vdd              vdd  pmos_rvt   l=20n  nfin=64   ; fins scale with the capacitor
Nbank2_n  bank2_n  band2    vdd              vdd  pmos_rvt   l=20n  nfin=64

Cbank1_p  outp     bank1_p  {4.48f*cscale}
Cbank1_n  outn     bank1_n  {4.48f*cscale}
Rbank1_p  outp     hold1_p  {40k*rscale}                                      ; same time constant
Nhold1_p  hold1_p  band1    bank1_p          vss  nmos_slvt  l=20n  nfin=4    ; fins scale with the capacitor
Rbank1_n  outn     hold1_n  {40k*rscale}
Nhold1_n  hold1_n  band1    bank1_n          vss  nmos_slvt  l=20n  nfin=4
Nbank1_p  bank1_p  band1    vdd              vdd  pmos_rvt   l=20n  nfin=32   ; fins scale with the capacitor
Nbank1_n  bank1_n  band1    vdd              vdd  pmos_rvt   l=20n  nfin=32

Cbank0_p  outp     bank0_p  {2.24f*cscale}
Cbank0_n  outn     bank0_n  {2.24f*cscale}
Rbank0_p  outp     hold0_p  {80k*rscale}                                      ; same time constant
Nhold0_p  hold0_p  band0    bank0_p          vss  nmos_slvt  l=20n  nfin=2    ; fins scale with the capacitor
Rbank0_n  outn     hold0_n  {80k*rscale}
Nhold0_n  hold0_n  band0    bank0_n          vss  nmos_slvt  l=20n  nfin=2
Nbank0_p  bank0_p  band0    vdd              vdd  pmos_rvt   l=20n  nfin=16   ; fins scale with the capacitor
Nbank0_n  bank0_n  band0    vdd              vdd  pmos_rvt   l=20n  nfin=16

* wire load
Cw_tail     tail     vss  {cwire*cscale}
Cw_bank3_p  bank3_p  vss  {cwire*cscale}
Cw_bank3_n  bank3_n  vss  {cwire*cscale}
Cw_bank2_p  bank2_p  vss  {cwire*cscale}
Cw_bank2_n  bank2_n  vss  {cwire*cscale}
Cw_bank1_p  bank1_p  vss  {cwire*cscale}
Cw_bank1_n  bank1_n  vss  {cwire*cscale}
Cw_bank0_p  bank0_p  vss  {cwire*cscale}
Cw_bank0_n  bank0_n  vss  {cwire*cscale}
Cw_hold3_p  hold3_p  vss  {cwire*cscale}
Cw_hold3_n  hold3_n  vss  {cwire*cscale}
Cw_hold2_p  hold2_p  vss  {cwire*cscale}
Cw_hold2_n  hold2_n  vss  {cwire*cscale}
Cw_hold1_p  hold1_p  vss  {cwire*cscale}
Cw_hold1_n  hold1_n  vss  {cwire*cscale}
Cw_hold0_p  hold0_p  vss  {cwire*cscale}
Cw_hold0_n  hold0_n  vss  {cwire*cscale}

.ends ring_stage

.subckt ring_unit pref sel vt vdd vss

* 64 LSB source and switch
Nsource  drain  pref  vdd  vdd  pmos_lvt   l=80n  nfin=64  ; reference density, 64 LSB
Nswitch  drain  sel   vt   vss  nmos_slvt  l=20n  nfin=4   ; passes the unit with millivolts

* wire load
Cw_drain  drain  vss  {cwire*cscale}

.ends ring_unit

.subckt ring inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn range1 range0 band3 band2 band1 band0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 det8 det7 det6 det5 det4 det3 det2 det1
+ det0 det_sel en nbias pbias vdd vss

* stages, Q follows I and I follows inverted Q
Xstage_i  qn  qp  ip  in  vt  band3  band2  band1  band0  vdd  vss  ring_stage
Xstage_q  ip  in  qp  qn  vt  band3  band2  band1  band0  vdd  vss  ring_stage

* injection, a switched resistor onto the opposite node
* The resistor sets the current of a pulse and degenerates the switch, so
* the four sources match without copies. It scales with rscale, as the
* pulse width's RC part does. A tail copy on vt in its place gave A of 0.34
* to 0.91 rad from ff to ss, over the 0.75 that the deskew plan allows.
Rinj_ip         in        inj_ip_s  {11k*rscale}                                   ; A of 0.31 to 0.71 rad from ff to ss
Ninj_switch_ip  inj_ip_s  inj_ip    vss       vss  nmos_lvt   l=20n  nfin=24  ; a small share of the resistor at ss
Rinj_in         ip        inj_in_s  {11k*rscale}
Ninj_switch_in  inj_in_s  inj_in    vss       vss  nmos_lvt   l=20n  nfin=24
Rinj_qp         qn        inj_qp_s  {11k*rscale}
Ninj_switch_qp  inj_qp_s  inj_qp    vss       vss  nmos_lvt   l=20n  nfin=24
Rinj_qn         qp        inj_qn_s  {11k*rscale}
Ninj_switch_qn  inj_qn_s  inj_qn    vss       vss  nmos_lvt   l=20n  nfin=24

* tap selector
Ndetsel_up    det_sel_b  det_sel    vdd  vdd  pmos_lvt   l=20n  nfin=1  ; static select
Ndetsel_down  det_sel_b  det_sel    vss  vss  nmos_lvt   l=20n  nfin=1
Ntap_ip_n     tapp       det_sel_b  ip   vss  nmos_slvt  l=20n  nfin=1  ; one fin drives a 0.5 fF detector pin
Ntap_ip_p     tapp       det_sel    ip   vdd  pmos_slvt  l=20n  nfin=1
Ntap_in_n     tapn       det_sel_b  in   vss  nmos_slvt  l=20n  nfin=1
Ntap_in_p     tapn       det_sel    in   vdd  pmos_slvt  l=20n  nfin=1
Ntap_qp_n     tapp       det_sel    qp   vss  nmos_slvt  l=20n  nfin=1
Ntap_qp_p     tapp       det_sel_b  qp   vdd  pmos_slvt  l=20n  nfin=1
Ntap_qn_n     tapn       det_sel    qn   vss  nmos_slvt  l=20n  nfin=1
Ntap_qn_p     tapn       det_sel_b  qn   vdd  pmos_slvt  l=20n  nfin=1

* reference from nbias
* The cascode gate is nbias, so the mirror drain stays put when the
* supply moves. The enable switch sits above it for the same reason.
Nref_fix      refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=12   ; the bias diode's device, 5 uA a fin, x0.6

* current range, 0.6, 0.9, 1.3 and 1.6 of nominal
* The range legs are switched at their drains, so that the mirror devices
* keep the same gate and source as the fixed leg.
Nrange0_src   range0_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=6    ; +0.3
Nrange0_sw    refsum    range0  range0_d  vss  nmos_slvt  l=20n  nfin=8    ; a few millivolts at 30 uA
Nrange1_src   range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=14   ; +0.7
Nrange1_sw    refsum    range1  range1_d  vss  nmos_slvt  l=20n  nfin=16
Nref_cascode  refcas  nbias  refsum  vss  nmos_slvt  l=20n  nfin=256  ; low density leaves 0.15 V on the mirror at x1.6
Nen_switch    pref    en     refcas  vss  nmos_slvt  l=20n  nfin=32   ; a switch, not a cascode
Nen_pullup    pref    en     vdd     vdd  pmos_lvt   l=20n  nfin=2    ; holds the sources off when disabled
Nref_diode    pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=474  ; one fin carries one base LSB

* fixed source
* The cascode keeps the supply off the largest share of the reference. It
* is lvt, so that it stays saturated at ss with the supply 5% low.
Nfix      fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=1574  ; DAC full scale is 0.65 of it
Nfix_cas  vt     pbias  fix_d  vdd  pmos_lvt   l=20n  nfin=1024  ; 0.15 V across at ss

* base DAC, binary bits 0 to 5
Nsource0  code0_d  pref   vdd  vdd  pmos_lvt   l=80n  nfin=1   ; reference density, 1 LSB
Nswitch0  code0_d  code0  vt   vss  nmos_slvt  l=20n  nfin=1   ; passes the bit with millivolts
Nsource1  code1_d  pref   vdd  vdd  pmos_lvt   l=80n  nfin=2
Nswitch1  code1_d  code1  vt   vss  nmos_slvt  l=20n  nfin=1
Nsource2  code2_d  pref   vdd  vdd  pmos_lvt   l=80n  nfin=4
Nswitch2  code2_d  code2  vt   vss  nmos_slvt  l=20n  nfin=1
Nsource3  code3_d  pref   vdd  vdd  pmos_lvt   l=80n  nfin=8
Nswitch3  code3_d  code3  vt   vss  nmos_slvt  l=20n  nfin=1
Nsource4  code4_d  pref   vdd  vdd  pmos_lvt   l=80n  nfin=16
Nswitch4  code4_d  code4  vt   vss  nmos_slvt  l=20n  nfin=1
Nsource5  code5_d  pref   vdd  vdd  pmos_lvt   l=80n  nfin=32
Nswitch5  code5_d  code5  vt   vss  nmos_slvt  l=20n  nfin=2

* base DAC, bits 6 to 9 from 64 LSB units
Xunit6_0  pref  code6  vt  vdd  vss  ring_unit
Xunit7_0  pref  code7  vt  vdd  vss  ring_unit
Xunit7_1  pref  code7  vt  vdd  vss  ring_unit
Xunit8_0  pref  code8  vt  vdd  vss  ring_unit
Xunit8_1  pref  code8  vt  vdd  vss  ring_unit
Xunit8_2  pref  code8  vt  vdd  vss  ring_unit
Xunit8_3  pref  code8  vt  vdd  vss  ring_unit
Xunit9_0  pref  code9  vt  vdd  vss  ring_unit
Xunit9_1  pref  code9  vt  vdd  vss  ring_unit
Xunit9_2  pref  code9  vt  vdd  vss  ring_unit
Xunit9_3  pref  code9  vt  vdd  vss  ring_unit
Xunit9_4  pref  code9  vt  vdd  vss  ring_unit
Xunit9_5  pref  code9  vt  vdd  vss  ring_unit
Xunit9_6  pref  code9  vt  vdd  vss  ring_unit
Xunit9_7  pref  code9  vt  vdd  vss  ring_unit

* detune DAC, det8 steers the magnitude to add or to subtract
Ndet_source0    det0_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=1    ; longer L, 0.7 base LSB a step
Ndet_switch0    det0_d  det0    detsum  vss  nmos_slvt  l=20n   nfin=1    ; passes the bit with millivolts
Ndet_source1    det1_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=2
Ndet_switch1    det1_d  det1    detsum  vss  nmos_slvt  l=20n   nfin=1
Ndet_source2    det2_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=4
Ndet_switch2    det2_d  det2    detsum  vss  nmos_slvt  l=20n   nfin=1
Ndet_source3    det3_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=8
Ndet_switch3    det3_d  det3    detsum  vss  nmos_slvt  l=20n   nfin=1
Ndet_source4    det4_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=16
Ndet_switch4    det4_d  det4    detsum  vss  nmos_slvt  l=20n   nfin=1
Ndet_source5    det5_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=32
Ndet_switch5    det5_d  det5    detsum  vss  nmos_slvt  l=20n   nfin=1
Ndet_source6    det6_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=64
Ndet_switch6    det6_d  det6    detsum  vss  nmos_slvt  l=20n   nfin=2
Ndet_source7    det7_d  pref    vdd     vdd  pmos_lvt   l=100n  nfin=128
Ndet_switch7    det7_d  det7    detsum  vss  nmos_slvt  l=20n   nfin=4
Ndet8_up        det8_b  det8    vdd     vdd  pmos_lvt   l=20n   nfin=1    ; static sign
Ndet8_down      det8_b  det8    vss     vss  nmos_lvt   l=20n   nfin=1
Ndet_add        detsum  det8_b  vt      vss  nmos_slvt  l=20n   nfin=8    ; faster, into the reference
Ndet_sub        detsum  det8    detsub  vss  nmos_slvt  l=20n   nfin=8    ; slower, into the mirror
Ndetsub_diode   detsub  detsub  vss     vss  nmos_lvt   l=80n   nfin=8    ; 4 uA a fin at full scale
Ndetsub_mirror  vt      detsub  vss     vss  nmos_lvt   l=80n   nfin=8

* tail reference
* A copy of the input pair, its gate on the outputs' common mode, holds the
* reference drain at the level of the stage tails. The tails then copy the
* DAC current at their own drain voltage, which follows the supply.
* The tails' drain rises above the static pair level on every cycle. With the
* replica at a pair device's density the reference drain sat at the bottom of
* that swing, slow and cold at range 3 it fell into triode and the tails ran
* away. The replica therefore runs at a quarter of that density.
Ntailref  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=256  ; both stage tails together carry its current
Nreppair  vt   cm   vtx  vss  nmos_slvt  l=20n  nfin=768  ; a quarter of a pair device's density, see below
Rcm_ip    ip   cm   {50k*rscale}                           ; settles cm within a nanosecond
Rcm_in    in   cm   {50k*rscale}
Rcm_qp    qp   cm   {50k*rscale}
Rcm_qn    qn   cm   {50k*rscale}
Ccm       cm   vss  {20f*cscale}                           ; filters the second harmonic

* enable
Nen_up    en_b  en    vdd  vdd  pmos_lvt  l=20n  nfin=1  ; static enable
Nen_down  en_b  en    vss  vss  nmos_lvt  l=20n  nfin=1
Nen_vt    vt    en_b  vss  vss  nmos_lvt  l=20n  nfin=2  ; empties the tails when disabled

* wire load
Cw_ip         ip         vss  {cwire*cscale}
Cw_in         in         vss  {cwire*cscale}
Cw_qp         qp         vss  {cwire*cscale}
Cw_qn         qn         vss  {cwire*cscale}
Cw_tapp       tapp       vss  {cwire*cscale}
Cw_tapn       tapn       vss  {cwire*cscale}
Cw_inj_ip_s   inj_ip_s   vss  {cwire*cscale}
Cw_inj_in_s   inj_in_s   vss  {cwire*cscale}
Cw_inj_qp_s   inj_qp_s   vss  {cwire*cscale}
Cw_inj_qn_s   inj_qn_s   vss  {cwire*cscale}
Cw_det_sel_b  det_sel_b  vss  {cwire*cscale}
Cw_refsum     refsum     vss  {cwire*cscale}
Cw_refcas     refcas     vss  {cwire*cscale}
Cw_pref       pref       vss  {cwire*cscale}
Cw_vt         vt         vss  {cwire*cscale}
Cw_vtx        vtx        vss  {cwire*cscale}
Cw_fix_d      fix_d      vss  {cwire*cscale}
Cw_cm         cm         vss  {cwire*cscale}
Cw_en_b       en_b       vss  {cwire*cscale}
Cw_det8_b     det8_b     vss  {cwire*cscale}
Cw_detsum     detsum     vss  {cwire*cscale}
Cw_detsub     detsub     vss  {cwire*cscale}
Cw_code0_d    code0_d    vss  {cwire*cscale}
Cw_code1_d    code1_d    vss  {cwire*cscale}
Cw_code2_d    code2_d    vss  {cwire*cscale}
Cw_code3_d    code3_d    vss  {cwire*cscale}
Cw_code4_d    code4_d    vss  {cwire*cscale}
Cw_code5_d    code5_d    vss  {cwire*cscale}
Cw_det0_d     det0_d     vss  {cwire*cscale}
Cw_det1_d     det1_d     vss  {cwire*cscale}
Cw_det2_d     det2_d     vss  {cwire*cscale}
Cw_det3_d     det3_d     vss  {cwire*cscale}
Cw_det4_d     det4_d     vss  {cwire*cscale}
Cw_det5_d     det5_d     vss  {cwire*cscale}
Cw_det6_d     det6_d     vss  {cwire*cscale}
Cw_det7_d     det7_d     vss  {cwire*cscale}
Cw_range0_d   range0_d   vss  {cwire*cscale}
Cw_range1_d   range1_d   vss  {cwire*cscale}

.ends ring
