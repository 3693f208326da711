* ---------------------------------------------------------------------------
* ring.sp: two-stage quadrature ring with DACs and bank
* ---------------------------------------------------------------------------

.subckt ring_stage inp inn outp outn vt band3 band2 band1 band0 vdd vss

* input pair, 8 copies a side
* Degeneration matched as well with 4 copies, but took 5% of the frequency in
* the pair and 12% in the loads, so plain copies are used.
Npair_p0  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12  ; minimum L, weak inversion, 0.2 V left for the tail at ss
Npair_p1  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_p2  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_p3  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_p4  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_p5  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_p6  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_p7  outn  inp  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n0  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n1  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n2  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n3  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n4  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n5  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n6  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12
Npair_n7  outp  inn  tail  vss  nmos_slvt  l=20n  nfin=12

* latch load, 8 copies of each device
Ndiode_p0  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2  ; 2x L for flicker, low density lifts the common mode
Ndiode_p1  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_p2  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_p3  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_p4  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_p5  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_p6  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_p7  outp  outp  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n0  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n1  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n2  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n3  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n4  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n5  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n6  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ndiode_n7  outn  outn  vdd  vdd  pmos_slvt  l=40n  nfin=2
Ncross_p0  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4  ; twice the diode, starts at every corner
Ncross_p1  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_p2  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_p3  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_p4  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_p5  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_p6  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_p7  outp  outn  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n0  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n1  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n2  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n3  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n4  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n5  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n6  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4
Ncross_n7  outn  outp  vdd  vdd  pmos_slvt  l=40n  nfin=4

* tail, 8 matched copies
* rvt tails lift vt, so that the replica pair below the DAC keeps its drain
* in saturation at ff, where the tails' drain sits within 0.1 V of vt.
Ntail_0  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16  ; 2x L for flicker, copies average the offset
Ntail_1  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16
Ntail_2  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16
Ntail_3  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16
Ntail_4  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16
Ntail_5  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16
Ntail_6  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16
Ntail_7  tail  vt  vss  vss  nmos_rvt   l=40n  nfin=16

* fixed capacitance
* The capacitors return to vdd, the reference of the loads, so that a
* supply step moves the nodes without charging them.
Cfix_p  outp  vdd  {9.8f*cscale}
Cfix_n  outn  vdd  {9.8f*cscale}

* capacitor bank, a high band bit opens its switch
* An open switch node rides above vdd on every cycle. The switches are
* rvt, because slvt ones conducted there and stopped the ring in the top
* band at ss. The resistors only fix the open node for the operating point.
Cbank3_p  outp     bank3_p  {17.92f*cscale}
Cbank3_n  outn     bank3_n  {17.92f*cscale}
Rbank3_p  bank3_p  vdd      {1meg*rscale}
Rbank3_n  bank3_n  vdd      {1meg*rscale}
Nbank3_p  bank3_p  band3    vdd              vdd  pmos_rvt  l=20n  nfin=128  ; 130 ohm at ss, well below the capacitor
Nbank3_n  bank3_n  band3    vdd              vdd  pmos_rvt  l=20n  nfin=128

Cbank2_p  outp     bank2_p  {8.96f*cscale}
Cbank2_n  outn     bank2_n  {8.96f*cscale}
Rbank2_p  bank2_p  vdd      {1meg*rscale}
Rbank2_n  bank2_n  vdd      {1meg*rscale}
Nbank2_p  bank2_p  band2    vdd             vdd  pmos_rvt  l=20n  nfin=64  ; fins scale with the capacitor
Nbank2_n  bank2_n  band2    vdd             vdd  pmos_rvt  l=20n  nfin=64

Cbank1_p  outp     bank1_p  {4.48f*cscale}
Cbank1_n  outn     bank1_n  {4.48f*cscale}
Rbank1_p  bank1_p  vdd      {1meg*rscale}
Rbank1_n  bank1_n  vdd      {1meg*rscale}
Nbank1_p  bank1_p  band1    vdd             vdd  pmos_rvt  l=20n  nfin=32  ; fins scale with the capacitor
Nbank1_n  bank1_n  band1    vdd             vdd  pmos_rvt  l=20n  nfin=32

Cbank0_p  outp     bank0_p  {2.24f*cscale}
Cbank0_n  outn     bank0_n  {2.24f*cscale}
Rbank0_p  bank0_p  vdd      {1meg*rscale}
Rbank0_n  bank0_n  vdd      {1meg*rscale}
Nbank0_p  bank0_p  band0    vdd             vdd  pmos_rvt  l=20n  nfin=16  ; fins scale with the capacitor
Nbank0_n  bank0_n  band0    vdd             vdd  pmos_rvt  l=20n  nfin=16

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

* injection, a tail copy switched onto the opposite node
* The source devices set the charge of a pulse, so that the phase kick
* follows the ring's own current across corners, not the switch drive.
* Four copies with 47 mV across each resistor (gm.R = 1.6) match as 16
* plain copies. The extra fins add 2.5 fF to each ring node, taken off
* the stage's fixed capacitor.
Ninj_source_ip0  in  vt  inj_ip_0  vss  nmos_rvt   l=40n  nfin=72  ; tail density less 47 mV, sets A
Ninj_source_ip1  in  vt  inj_ip_1  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_ip2  in  vt  inj_ip_2  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_ip3  in  vt  inj_ip_3  vss  nmos_rvt   l=40n  nfin=72
Rinj_ip0  inj_ip_0  inj_ip_s  {2.6k*rscale}
Rinj_ip1  inj_ip_1  inj_ip_s  {2.6k*rscale}
Rinj_ip2  inj_ip_2  inj_ip_s  {2.6k*rscale}
Rinj_ip3  inj_ip_3  inj_ip_s  {2.6k*rscale}
Ninj_switch_ip  inj_ip_s  inj_ip  vss  vss  nmos_lvt  l=20n  nfin=12  ; never limits at ss, 0.5 fF gate
Ninj_source_in0  ip  vt  inj_in_0  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_in1  ip  vt  inj_in_1  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_in2  ip  vt  inj_in_2  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_in3  ip  vt  inj_in_3  vss  nmos_rvt   l=40n  nfin=72
Rinj_in0  inj_in_0  inj_in_s  {2.6k*rscale}
Rinj_in1  inj_in_1  inj_in_s  {2.6k*rscale}
Rinj_in2  inj_in_2  inj_in_s  {2.6k*rscale}
Rinj_in3  inj_in_3  inj_in_s  {2.6k*rscale}
Ninj_switch_in  inj_in_s  inj_in  vss  vss  nmos_lvt  l=20n  nfin=12
Ninj_source_qp0  qn  vt  inj_qp_0  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_qp1  qn  vt  inj_qp_1  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_qp2  qn  vt  inj_qp_2  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_qp3  qn  vt  inj_qp_3  vss  nmos_rvt   l=40n  nfin=72
Rinj_qp0  inj_qp_0  inj_qp_s  {2.6k*rscale}
Rinj_qp1  inj_qp_1  inj_qp_s  {2.6k*rscale}
Rinj_qp2  inj_qp_2  inj_qp_s  {2.6k*rscale}
Rinj_qp3  inj_qp_3  inj_qp_s  {2.6k*rscale}
Ninj_switch_qp  inj_qp_s  inj_qp  vss  vss  nmos_lvt  l=20n  nfin=12
Ninj_source_qn0  qp  vt  inj_qn_0  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_qn1  qp  vt  inj_qn_1  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_qn2  qp  vt  inj_qn_2  vss  nmos_rvt   l=40n  nfin=72
Ninj_source_qn3  qp  vt  inj_qn_3  vss  nmos_rvt   l=40n  nfin=72
Rinj_qn0  inj_qn_0  inj_qn_s  {2.6k*rscale}
Rinj_qn1  inj_qn_1  inj_qn_s  {2.6k*rscale}
Rinj_qn2  inj_qn_2  inj_qn_s  {2.6k*rscale}
Rinj_qn3  inj_qn_3  inj_qn_s  {2.6k*rscale}
Ninj_switch_qn  inj_qn_s  inj_qn  vss  vss  nmos_lvt  l=20n  nfin=12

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

* dummy tap, the half not tapped
* The other half drives the detector's pin capacitance through the same
* gates, so that I and Q carry equal loads whichever is tapped.
Ndummy_qp_n   dummyp     det_sel_b  qp   vss  nmos_slvt  l=20n  nfin=1
Ndummy_qp_p   dummyp     det_sel    qp   vdd  pmos_slvt  l=20n  nfin=1
Ndummy_qn_n   dummyn     det_sel_b  qn   vss  nmos_slvt  l=20n  nfin=1
Ndummy_qn_p   dummyn     det_sel    qn   vdd  pmos_slvt  l=20n  nfin=1
Ndummy_ip_n   dummyp     det_sel    ip   vss  nmos_slvt  l=20n  nfin=1
Ndummy_ip_p   dummyp     det_sel_b  ip   vdd  pmos_slvt  l=20n  nfin=1
Ndummy_in_n   dummyn     det_sel    in   vss  nmos_slvt  l=20n  nfin=1
Ndummy_in_p   dummyn     det_sel_b  in   vdd  pmos_slvt  l=20n  nfin=1
Cdummy_pin_p  dummyp     vss        {0.5f*cscale}                     ; the detector's 0.5 fF input pin
Cdummy_pin_n  dummyn     vss        {0.5f*cscale}

* reference from nbias
* The cascode gate is nbias, so the mirror drain stays put when the
* supply moves. The enable switch sits above it for the same reason.
* The mirror, range legs, reference diode, fixed source and tail reference
* are split into copies, so that their threshold offsets average.
Nref_fix_0    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1    ; 12 copies of a bias diode fin, x0.6
Nref_fix_1    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_2    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_3    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_4    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_5    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_6    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_7    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_8    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_9    refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_10   refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1
Nref_fix_11   refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=1

* current range, 0.6, 0.9, 1.3 and 1.6 of nominal
* The range legs are switched at their drains, so that the mirror devices
* keep the same gate and source as the fixed leg.
Nrange0_src_0  range0_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1    ; +0.3 in 6 copies
Nrange0_src_1  range0_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange0_src_2  range0_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange0_src_3  range0_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange0_src_4  range0_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange0_src_5  range0_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange0_sw    refsum    range0  range0_d  vss  nmos_slvt  l=20n  nfin=8    ; a few millivolts at 30 uA
Nrange1_src_0  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1    ; +0.7 in 14 copies
Nrange1_src_1  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_2  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_3  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_4  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_5  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_6  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_7  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_8  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_9  range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_10 range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_11 range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_12 range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_src_13 range1_d  nbias   vss       vss  nmos_lvt   l=40n  nfin=1
Nrange1_sw    refsum    range1  range1_d  vss  nmos_slvt  l=20n  nfin=16
Nref_cascode  refcas  nbias  refsum  vss  nmos_slvt  l=20n  nfin=256  ; low density leaves 0.15 V on the mirror at x1.6
Nen_switch    pref    en     refcas  vss  nmos_slvt  l=20n  nfin=32   ; a switch, not a cascode
Nen_pullup    pref    en     vdd     vdd  pmos_lvt   l=20n  nfin=2    ; holds the sources off when disabled
Nref_diode_0  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59   ; 472 fins, one fin carries one base LSB
Nref_diode_1  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59
Nref_diode_2  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59
Nref_diode_3  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59
Nref_diode_4  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59
Nref_diode_5  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59
Nref_diode_6  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59
Nref_diode_7  pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=59

* fixed source
* The cascode keeps the supply off the largest share of the reference. It
* is lvt, so that it stays saturated at ss with the supply 5% low.
Nfix_0    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66   ; 1584 fins, DAC full scale is 0.65 of it
Nfix_1    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_2    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_3    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_4    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_5    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_6    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_7    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_8    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_9    fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_10   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_11   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_12   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_13   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_14   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_15   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_16   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_17   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_18   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_19   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_20   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_21   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_22   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
Nfix_23   fix_d  pref   vdd    vdd  pmos_lvt   l=80n  nfin=66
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
Ntailref_0  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16   ; one tail copy each, both stages' 16
Ntailref_1  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_2  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_3  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_4  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_5  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_6  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_7  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_8  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_9  vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_10 vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_11 vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_12 vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_13 vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_14 vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
Ntailref_15 vtx  vt   vss  vss  nmos_rvt   l=40n  nfin=16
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
Cw_dummyp       dummyp       vss  {cwire*cscale}
Cw_dummyn       dummyn       vss  {cwire*cscale}
Cw_inj_ip_0     inj_ip_0     vss  {cwire*cscale}
Cw_inj_ip_1     inj_ip_1     vss  {cwire*cscale}
Cw_inj_ip_2     inj_ip_2     vss  {cwire*cscale}
Cw_inj_ip_3     inj_ip_3     vss  {cwire*cscale}
Cw_inj_in_0     inj_in_0     vss  {cwire*cscale}
Cw_inj_in_1     inj_in_1     vss  {cwire*cscale}
Cw_inj_in_2     inj_in_2     vss  {cwire*cscale}
Cw_inj_in_3     inj_in_3     vss  {cwire*cscale}
Cw_inj_qp_0     inj_qp_0     vss  {cwire*cscale}
Cw_inj_qp_1     inj_qp_1     vss  {cwire*cscale}
Cw_inj_qp_2     inj_qp_2     vss  {cwire*cscale}
Cw_inj_qp_3     inj_qp_3     vss  {cwire*cscale}
Cw_inj_qn_0     inj_qn_0     vss  {cwire*cscale}
Cw_inj_qn_1     inj_qn_1     vss  {cwire*cscale}
Cw_inj_qn_2     inj_qn_2     vss  {cwire*cscale}
Cw_inj_qn_3     inj_qn_3     vss  {cwire*cscale}
Cw_inj_ip_s     inj_ip_s     vss  {cwire*cscale}
Cw_inj_in_s     inj_in_s     vss  {cwire*cscale}
Cw_inj_qp_s     inj_qp_s     vss  {cwire*cscale}
Cw_inj_qn_s     inj_qn_s     vss  {cwire*cscale}
Cw_tapn       tapn       vss  {cwire*cscale}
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
