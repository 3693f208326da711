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
Ntail_0  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16  ; 2x L for flicker, copies average the offset
Ntail_1  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16
Ntail_2  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16
Ntail_3  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16
Ntail_4  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16
Ntail_5  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16
Ntail_6  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16
Ntail_7  tail  vt  vss  vss  nmos_slvt  l=40n  nfin=16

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
Ninj_source_ip0  in  vt  inj_ip_0  vss  nmos_slvt  l=40n  nfin=72  ; tail density less 47 mV, sets A
Ninj_source_ip1  in  vt  inj_ip_1  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_ip2  in  vt  inj_ip_2  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_ip3  in  vt  inj_ip_3  vss  nmos_slvt  l=40n  nfin=72
Rinj_ip0  inj_ip_0  inj_ip_s  {2.6k*rscale}
Rinj_ip1  inj_ip_1  inj_ip_s  {2.6k*rscale}
Rinj_ip2  inj_ip_2  inj_ip_s  {2.6k*rscale}
Rinj_ip3  inj_ip_3  inj_ip_s  {2.6k*rscale}
Ninj_switch_ip  inj_ip_s  inj_ip  vss  vss  nmos_lvt  l=20n  nfin=12  ; never limits at ss, 0.5 fF gate
Ninj_source_in0  ip  vt  inj_in_0  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_in1  ip  vt  inj_in_1  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_in2  ip  vt  inj_in_2  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_in3  ip  vt  inj_in_3  vss  nmos_slvt  l=40n  nfin=72
Rinj_in0  inj_in_0  inj_in_s  {2.6k*rscale}
Rinj_in1  inj_in_1  inj_in_s  {2.6k*rscale}
Rinj_in2  inj_in_2  inj_in_s  {2.6k*rscale}
Rinj_in3  inj_in_3  inj_in_s  {2.6k*rscale}
Ninj_switch_in  inj_in_s  inj_in  vss  vss  nmos_lvt  l=20n  nfin=12
Ninj_source_qp0  qn  vt  inj_qp_0  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_qp1  qn  vt  inj_qp_1  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_qp2  qn  vt  inj_qp_2  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_qp3  qn  vt  inj_qp_3  vss  nmos_slvt  l=40n  nfin=72
Rinj_qp0  inj_qp_0  inj_qp_s  {2.6k*rscale}
Rinj_qp1  inj_qp_1  inj_qp_s  {2.6k*rscale}
Rinj_qp2  inj_qp_2  inj_qp_s  {2.6k*rscale}
Rinj_qp3  inj_qp_3  inj_qp_s  {2.6k*rscale}
Ninj_switch_qp  inj_qp_s  inj_qp  vss  vss  nmos_lvt  l=20n  nfin=12
Ninj_source_qn0  qp  vt  inj_qn_0  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_qn1  qp  vt  inj_qn_1  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_qn2  qp  vt  inj_qn_2  vss  nmos_slvt  l=40n  nfin=72
Ninj_source_qn3  qp  vt  inj_qn_3  vss  nmos_slvt  l=40n  nfin=72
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
Nref_fix      refsum  nbias  vss     vss  nmos_lvt   l=40n  nfin=12   ; the bias diode's device, 5 uA a fin, x0.6

* current range, 0.6, 0.85, 1.15 and 1.4 of nominal
* The range legs are switched at their drains, so that the mirror devices
* keep the same gate and source as the fixed leg.
Nrange0_src   range0_d  nbias   vss     vss  nmos_lvt   l=40n  nfin=5    ; +0.25
Nrange0_sw    refsum    range0  range0_d  vss  nmos_slvt  l=20n  nfin=8    ; a few millivolts at 25 uA
Nrange1_src   range1_d  nbias   vss     vss  nmos_lvt   l=40n  nfin=11   ; +0.55
Nrange1_sw    refsum    range1  range1_d  vss  nmos_slvt  l=20n  nfin=16
Nref_cascode  refcas  nbias  refsum  vss  nmos_slvt  l=20n  nfin=224  ; low density leaves 0.15 V on the mirror at x1.4
Nen_switch    pref    en     refcas  vss  nmos_slvt  l=20n  nfin=32   ; a switch, not a cascode
Nen_pullup    pref    en     vdd     vdd  pmos_lvt   l=20n  nfin=2    ; holds the sources off when disabled
Nref_diode    pref    pref   vdd     vdd  pmos_lvt   l=80n  nfin=474  ; one fin carries one base LSB

* fixed source
* Nfix and the DAC's standing current below carry the former 1574 LSB.
Nfix  vt  pref  vdd  vdd  pmos_lvt  l=80n  nfin=1190  ; DAC full scale is 0.65 of the fixed current

* DAC supply, held 0.16 V above vt at range 1
* Every DAC current is set by an ideal resistor from dac_top, which an
* amplifier holds at the level of dac_ref: the reference current of 24
* base LSB through 40 kohm above vt. The switches carry 3% of a unit's
* resistance, so their offsets move a unit by 0.2%. The offsets of the
* source, the cascode and the amplifier scale every unit alike and come out
* in the gain that calibration measures.
Ndac_source   dac_cas   pref      vdd      vdd  pmos_lvt   l=80n  nfin=24   ; reference density, 24 LSB
Ndac_cascode  dac_ref   pbias     dac_cas  vdd  pmos_lvt   l=40n  nfin=24   ; keeps the supply off the reference
Rdac_ref      dac_ref   vt        {40k*rscale}
Ndac_pass     dac_top   dac_gate  vdd      vdd  pmos_slvt  l=20n  nfin=48   ; 0.35 mA at full scale with 0.2 V across
* A standing 384 LSB from dac_top keeps the pass device's gain and the
* pole at dac_top well above the loop's crossover at every code, so that a
* code step settles within a nanosecond.
Rdac_stand    dac_top   vt        {2.5k*rscale}
Ndac_tail     dac_ota   nbias     vss      vss  nmos_lvt   l=40n  nfin=4    ; 20 uA, slews the gate at 0.2 V/ns
Ndac_in_top   dac_mir   dac_top   dac_ota  vss  nmos_slvt  l=40n  nfin=4
Ndac_in_ref   dac_gate  dac_ref   dac_ota  vss  nmos_slvt  l=40n  nfin=4
Ndac_mir      dac_mir   dac_mir   vdd      vdd  pmos_lvt   l=40n  nfin=4
Ndac_load     dac_gate  dac_mir   vdd      vdd  pmos_lvt   l=40n  nfin=4
Cdac_gate     dac_gate  vdd       {100f*cscale}                            ; dominant pole, near 1.6 GHz crossover

* base DAC, bits 6 to 9 from 64 LSB units
* Bit k switches 2^(k-6) copies of one unit.
Rcode9_0  dac_top  code9_0  {15k*rscale}  ; 64 LSB
Rcode9_1  dac_top  code9_1  {15k*rscale}
Rcode9_2  dac_top  code9_2  {15k*rscale}
Rcode9_3  dac_top  code9_3  {15k*rscale}
Rcode9_4  dac_top  code9_4  {15k*rscale}
Rcode9_5  dac_top  code9_5  {15k*rscale}
Rcode9_6  dac_top  code9_6  {15k*rscale}
Rcode9_7  dac_top  code9_7  {15k*rscale}
Rcode8_0  dac_top  code8_0  {15k*rscale}
Rcode8_1  dac_top  code8_1  {15k*rscale}
Rcode8_2  dac_top  code8_2  {15k*rscale}
Rcode8_3  dac_top  code8_3  {15k*rscale}
Rcode7_0  dac_top  code7_0  {15k*rscale}
Rcode7_1  dac_top  code7_1  {15k*rscale}
Rcode6_0  dac_top  code6_0  {15k*rscale}
Ncode9_0  code9_0  code9  vt  vss  nmos_slvt  l=20n  nfin=16  ; 3% of the unit's resistance
Ncode9_1  code9_1  code9  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode9_2  code9_2  code9  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode9_3  code9_3  code9  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode9_4  code9_4  code9  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode9_5  code9_5  code9  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode9_6  code9_6  code9  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode9_7  code9_7  code9  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode8_0  code8_0  code8  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode8_1  code8_1  code8  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode8_2  code8_2  code8  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode8_3  code8_3  code8  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode7_0  code7_0  code7  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode7_1  code7_1  code7  vt  vss  nmos_slvt  l=20n  nfin=16
Ncode6_0  code6_0  code6  vt  vss  nmos_slvt  l=20n  nfin=16

* base DAC, bits 0 to 5
* Resistor and switch both scale with the bit, down to one fin.
Rcode5  dac_top  code5_d  {30k*rscale}  ; 2^k LSB
Rcode4  dac_top  code4_d  {60k*rscale}
Rcode3  dac_top  code3_d  {120k*rscale}
Rcode2  dac_top  code2_d  {240k*rscale}
Rcode1  dac_top  code1_d  {480k*rscale}
Rcode0  dac_top  code0_d  {960k*rscale}
Ncode5  code5_d  code5  vt  vss  nmos_slvt  l=20n  nfin=8
Ncode4  code4_d  code4  vt  vss  nmos_slvt  l=20n  nfin=4
Ncode3  code3_d  code3  vt  vss  nmos_slvt  l=20n  nfin=2
Ncode2  code2_d  code2  vt  vss  nmos_slvt  l=20n  nfin=1
Ncode1  code1_d  code1  vt  vss  nmos_slvt  l=20n  nfin=1
Ncode0  code0_d  code0  vt  vss  nmos_slvt  l=20n  nfin=1

* detune DAC, faster sign from dac_top
* 1 LSB is 0.32 base LSB. The sign switch is shared by the magnitude bits.
Ndet_up  det_up  det8  dac_top  vdd  pmos_slvt  l=20n  nfin=24  ; 0.3 kohm, 1% of 6 uA at 0.65 of the lock range
Rdet_up7_0  det_up  det_up7_0  {46.875k*rscale}  ; 64 LSB
Rdet_up7_1  det_up  det_up7_1  {46.875k*rscale}
Rdet_up6_0  det_up  det_up6_0  {46.875k*rscale}
Rdet_up5  det_up  det_up5_d  {93.75k*rscale}
Rdet_up4  det_up  det_up4_d  {187.5k*rscale}
Rdet_up3  det_up  det_up3_d  {375k*rscale}
Rdet_up2  det_up  det_up2_d  {750k*rscale}
Rdet_up1  det_up  det_up1_d  {1.5meg*rscale}
Rdet_up0  det_up  det_up0_d  {3meg*rscale}
Ndet_up7_0  det_up7_0  det7  vt  vss  nmos_slvt  l=20n  nfin=6
Ndet_up7_1  det_up7_1  det7  vt  vss  nmos_slvt  l=20n  nfin=6
Ndet_up6_0  det_up6_0  det6  vt  vss  nmos_slvt  l=20n  nfin=6
Ndet_up5  det_up5_d  det5  vt  vss  nmos_slvt  l=20n  nfin=3
Ndet_up4  det_up4_d  det4  vt  vss  nmos_slvt  l=20n  nfin=2
Ndet_up3  det_up3_d  det3  vt  vss  nmos_slvt  l=20n  nfin=1
Ndet_up2  det_up2_d  det2  vt  vss  nmos_slvt  l=20n  nfin=1
Ndet_up1  det_up1_d  det1  vt  vss  nmos_slvt  l=20n  nfin=1
Ndet_up0  det_up0_d  det0  vt  vss  nmos_slvt  l=20n  nfin=1

* detune DAC, slower sign straight from vt
* Resistors to vss draw the current out of vt, with no mirror between. Its
* LSB follows vt and is 0.25 base LSB, below the faster sign's, so that it
* stays under 1/64 of the lock range at the corner where vt is highest.
Ndet_down  vt  det8  det_down  vss  nmos_slvt  l=20n  nfin=16  ; 0.3 kohm
Rdet_down7_0  det_down  det_down7_0  {70k*rscale}  ; 64 LSB
Rdet_down7_1  det_down  det_down7_1  {70k*rscale}
Rdet_down6_0  det_down  det_down6_0  {70k*rscale}
Rdet_down5  det_down  det_down5_d  {140k*rscale}
Rdet_down4  det_down  det_down4_d  {280k*rscale}
Rdet_down3  det_down  det_down3_d  {560k*rscale}
Rdet_down2  det_down  det_down2_d  {1.12meg*rscale}
Rdet_down1  det_down  det_down1_d  {2.2375meg*rscale}
Rdet_down0  det_down  det_down0_d  {4.475meg*rscale}
Ndet_down7_0  det_down7_0  det7  vss  vss  nmos_slvt  l=20n  nfin=6  ; full gate drive, 1% of the unit
Ndet_down7_1  det_down7_1  det7  vss  vss  nmos_slvt  l=20n  nfin=6
Ndet_down6_0  det_down6_0  det6  vss  vss  nmos_slvt  l=20n  nfin=6
Ndet_down5  det_down5_d  det5  vss  vss  nmos_slvt  l=20n  nfin=3
Ndet_down4  det_down4_d  det4  vss  vss  nmos_slvt  l=20n  nfin=2
Ndet_down3  det_down3_d  det3  vss  vss  nmos_slvt  l=20n  nfin=1
Ndet_down2  det_down2_d  det2  vss  vss  nmos_slvt  l=20n  nfin=1
Ndet_down1  det_down1_d  det1  vss  vss  nmos_slvt  l=20n  nfin=1
Ndet_down0  det_down0_d  det0  vss  vss  nmos_slvt  l=20n  nfin=1

* tail reference
Ntailref  vt  vt  vss  vss  nmos_slvt  l=40n  nfin=256  ; both stage tails together carry its current

* enable
Nen_up    en_b  en    vdd  vdd  pmos_lvt  l=20n  nfin=1  ; static enable
Nen_down  en_b  en    vss  vss  nmos_lvt  l=20n  nfin=1
Nen_vt    vt    en_b  vss  vss  nmos_lvt  l=20n  nfin=2  ; empties the tails when disabled

* wire load
Cw_ip           ip           vss  {cwire*cscale}
Cw_in           in           vss  {cwire*cscale}
Cw_qp           qp           vss  {cwire*cscale}
Cw_qn           qn           vss  {cwire*cscale}
Cw_tapp         tapp         vss  {cwire*cscale}
Cw_dummyp       dummyp       vss  {cwire*cscale}
Cw_dummyn       dummyn       vss  {cwire*cscale}
Cw_tapn         tapn         vss  {cwire*cscale}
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
Cw_det_sel_b    det_sel_b    vss  {cwire*cscale}
Cw_refsum       refsum       vss  {cwire*cscale}
Cw_refcas       refcas       vss  {cwire*cscale}
Cw_pref         pref         vss  {cwire*cscale}
Cw_vt           vt           vss  {cwire*cscale}
Cw_en_b         en_b         vss  {cwire*cscale}
Cw_code0_d      code0_d      vss  {cwire*cscale}
Cw_code1_d      code1_d      vss  {cwire*cscale}
Cw_code2_d      code2_d      vss  {cwire*cscale}
Cw_code3_d      code3_d      vss  {cwire*cscale}
Cw_code4_d      code4_d      vss  {cwire*cscale}
Cw_code5_d      code5_d      vss  {cwire*cscale}
Cw_range0_d     range0_d     vss  {cwire*cscale}
Cw_range1_d     range1_d     vss  {cwire*cscale}
Cw_code6_0      code6_0      vss  {cwire*cscale}
Cw_code7_0      code7_0      vss  {cwire*cscale}
Cw_code7_1      code7_1      vss  {cwire*cscale}
Cw_code8_0      code8_0      vss  {cwire*cscale}
Cw_code8_1      code8_1      vss  {cwire*cscale}
Cw_code8_2      code8_2      vss  {cwire*cscale}
Cw_code8_3      code8_3      vss  {cwire*cscale}
Cw_code9_0      code9_0      vss  {cwire*cscale}
Cw_code9_1      code9_1      vss  {cwire*cscale}
Cw_code9_2      code9_2      vss  {cwire*cscale}
Cw_code9_3      code9_3      vss  {cwire*cscale}
Cw_code9_4      code9_4      vss  {cwire*cscale}
Cw_code9_5      code9_5      vss  {cwire*cscale}
Cw_code9_6      code9_6      vss  {cwire*cscale}
Cw_code9_7      code9_7      vss  {cwire*cscale}
Cw_dac_cas      dac_cas      vss  {cwire*cscale}
Cw_dac_gate     dac_gate     vss  {cwire*cscale}
Cw_dac_mir      dac_mir      vss  {cwire*cscale}
Cw_dac_ota      dac_ota      vss  {cwire*cscale}
Cw_dac_ref      dac_ref      vss  {cwire*cscale}
Cw_dac_top      dac_top      vss  {cwire*cscale}
Cw_det_down     det_down     vss  {cwire*cscale}
Cw_det_down0_d  det_down0_d  vss  {cwire*cscale}
Cw_det_down1_d  det_down1_d  vss  {cwire*cscale}
Cw_det_down2_d  det_down2_d  vss  {cwire*cscale}
Cw_det_down3_d  det_down3_d  vss  {cwire*cscale}
Cw_det_down4_d  det_down4_d  vss  {cwire*cscale}
Cw_det_down5_d  det_down5_d  vss  {cwire*cscale}
Cw_det_down6_0  det_down6_0  vss  {cwire*cscale}
Cw_det_down7_0  det_down7_0  vss  {cwire*cscale}
Cw_det_down7_1  det_down7_1  vss  {cwire*cscale}
Cw_det_up       det_up       vss  {cwire*cscale}
Cw_det_up0_d    det_up0_d    vss  {cwire*cscale}
Cw_det_up1_d    det_up1_d    vss  {cwire*cscale}
Cw_det_up2_d    det_up2_d    vss  {cwire*cscale}
Cw_det_up3_d    det_up3_d    vss  {cwire*cscale}
Cw_det_up4_d    det_up4_d    vss  {cwire*cscale}
Cw_det_up5_d    det_up5_d    vss  {cwire*cscale}
Cw_det_up6_0    det_up6_0    vss  {cwire*cscale}
Cw_det_up7_0    det_up7_0    vss  {cwire*cscale}
Cw_det_up7_1    det_up7_1    vss  {cwire*cscale}

.ends ring
