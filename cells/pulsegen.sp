* ---------------------------------------------------------------------------
* pulsegen.sp: edge-to-pulse injection generator with quadrant steering
* ---------------------------------------------------------------------------
.subckt pulsegen ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd vss

* nbias is left unconnected. The width comes from an ideal resistor into gate
* capacitance and a short inverter chain, so it leans on no bias current.

* input buffer
Nin_n         ref_inv     ref         vss         vss   nmos_lvt  l=20n nfin=3      ; 3 fins keep the ref pin near 0.3 fF
Nin_p         ref_inv     ref         vdd         vdd   pmos_lvt  l=20n nfin=3
Nbuf_n        ref_buf     ref_inv     vss         vss   nmos_lvt  l=20n nfin=4      ; drives the pulse gate only
Nbuf_p        ref_buf     ref_inv     vdd         vdd   pmos_lvt  l=20n nfin=4

* pulse delay
* The RC part follows rscale and the gate capacitance, which falls at ss, and
* the chain follows the transistors. The resistor moves against the
* transistors at two crossings and with them at the corners, so the split
* (about 22 ps of RC, 9 ps of gates at tt) holds 27 to 39 ps over all seven.
Rwidth        ref_inv     ramp_end    {15k*rscale}                                  ; 31 ps pulse at tt
Nsense_n_e    sense_end   ramp_end    vss         vss   nmos_lvt  l=20n nfin=2
Nsense_p_e    sense_end   ramp_end    vdd         vdd   pmos_lvt  l=20n nfin=2
Nload_n_e     load_end    ramp_end    vss         vss   nmos_lvt  l=40n nfin=4      ; gate load of the RC, no passive
Nload_p_e     load_end    ramp_end    vdd         vdd   pmos_lvt  l=40n nfin=4
Nchain_n_1    chain_1     sense_end   vss         vss   nmos_lvt  l=20n nfin=4      ; chain share that balances the split
Nchain_p_1    chain_1     sense_end   vdd         vdd   pmos_lvt  l=20n nfin=4
Nchain_n_2    chain_2     chain_1     vss         vss   nmos_lvt  l=20n nfin=4
Nchain_p_2    chain_2     chain_1     vdd         vdd   pmos_lvt  l=20n nfin=4
Nstop_n       delay_end   chain_2     vss         vss   nmos_lvt  l=20n nfin=2
Nstop_p       delay_end   chain_2     vdd         vdd   pmos_lvt  l=20n nfin=2

* centre delay
* Half the resistance into the same load, then half the gate stages of the
* pulse's two edges, so pck tracks the pulse centre at every corner.
Rcentre       ref_inv     ramp_mid    {7.5k*rscale}                                 ; half of Rwidth
Nsense_n_m    clock_1     ramp_mid    vss         vss   nmos_lvt  l=20n nfin=2      ; as the pulse delay
Nsense_p_m    clock_1     ramp_mid    vdd         vdd   pmos_lvt  l=20n nfin=2
Nload_n_m     load_mid    ramp_mid    vss         vss   nmos_lvt  l=40n nfin=4
Nload_p_m     load_mid    ramp_mid    vdd         vdd   pmos_lvt  l=40n nfin=4
Nmid_n_1      mid_1       clock_1     vss         vss   nmos_lvt  l=20n nfin=4
Nmid_p_1      mid_1       clock_1     vdd         vdd   pmos_lvt  l=20n nfin=4
Nmid_n_2      mid_2       mid_1       vss         vss   nmos_lvt  l=20n nfin=4
Nmid_p_2      mid_2       mid_1       vdd         vdd   pmos_lvt  l=20n nfin=4
Nclk2_n       clock_2     mid_2       vss         vss   nmos_lvt  l=20n nfin=2
Nclk2_p       clock_2     mid_2       vdd         vdd   pmos_lvt  l=20n nfin=2
Npck_n        pck         clock_2     vss         vss   nmos_lvt  l=20n nfin=6      ; StrongARM clock input, 1.5 fF
Npck_p        pck         clock_2     vdd         vdd   pmos_lvt  l=20n nfin=6

* common pulse
Ngate_n_a     pulse_b     ref_buf     gate_s      vss   nmos_lvt  l=20n nfin=4
Ngate_n_b     gate_s      delay_end   vss         vss   nmos_lvt  l=20n nfin=4
Ngate_p_a     pulse_b     ref_buf     vdd         vdd   pmos_lvt  l=20n nfin=3
Ngate_p_b     pulse_b     delay_end   vdd         vdd   pmos_lvt  l=20n nfin=3
Ndrv_n        pulse       pulse_b     vss         vss   nmos_lvt  l=20n nfin=8      ; four pass gates and one injection gate
Ndrv_p        pulse       pulse_b     vdd         vdd   pmos_lvt  l=20n nfin=8

* quadrant decode
Nq1_n         quad1_inv   quad1       vss         vss   nmos_lvt  l=20n nfin=1      ; static level
Nq1_p         quad1_inv   quad1       vdd         vdd   pmos_lvt  l=20n nfin=1
Nq0_n         quad0_inv   quad0       vss         vss   nmos_lvt  l=20n nfin=1      ; static level
Nq0_p         quad0_inv   quad0       vdd         vdd   pmos_lvt  l=20n nfin=1
Xsel_ip       inj_en      quad1_inv   quad0_inv   sel_ip      off_ip   vdd vss pulsegen_select
Xsel_qp       inj_en      quad1_inv   quad0       sel_qp      off_qp   vdd vss pulsegen_select
Xsel_in       inj_en      quad1       quad0_inv   sel_in      off_in   vdd vss pulsegen_select
Xsel_qn       inj_en      quad1       quad0       sel_qn      off_qn   vdd vss pulsegen_select

* steering
* One pulse is shared and each quadrant only passes it through a pass gate,
* which carries both edges and adds about 1 ps. A 15 mV offset on either
* device moves the pulse area by under 0.1%, so no device is repeated.
Npass_n_ip    pulse       sel_ip      inj_ip      vss   nmos_lvt  l=20n nfin=4      ; full swing within the pulse at ss
Npass_p_ip    pulse       off_ip      inj_ip      vdd   pmos_lvt  l=20n nfin=4
Nhold_ip      inj_ip      off_ip      vss         vss   nmos_lvt  l=20n nfin=1      ; holds an idle output low
Npass_n_qp    pulse       sel_qp      inj_qp      vss   nmos_lvt  l=20n nfin=4
Npass_p_qp    pulse       off_qp      inj_qp      vdd   pmos_lvt  l=20n nfin=4
Nhold_qp      inj_qp      off_qp      vss         vss   nmos_lvt  l=20n nfin=1
Npass_n_in    pulse       sel_in      inj_in      vss   nmos_lvt  l=20n nfin=4
Npass_p_in    pulse       off_in      inj_in      vdd   pmos_lvt  l=20n nfin=4
Nhold_in      inj_in      off_in      vss         vss   nmos_lvt  l=20n nfin=1
Npass_n_qn    pulse       sel_qn      inj_qn      vss   nmos_lvt  l=20n nfin=4
Npass_p_qn    pulse       off_qn      inj_qn      vdd   pmos_lvt  l=20n nfin=4
Nhold_qn      inj_qn      off_qn      vss         vss   nmos_lvt  l=20n nfin=1

* wire loads
Cw_ref_inv    ref_inv     vss         {cwire*cscale}
Cw_ref_buf    ref_buf     vss         {cwire*cscale}
Cw_ramp_end   ramp_end    vss         {cwire*cscale}
Cw_sense_end  sense_end   vss         {cwire*cscale}
Cw_load_end   load_end    vss         {cwire*cscale}
Cw_chain_1    chain_1     vss         {cwire*cscale}
Cw_chain_2    chain_2     vss         {cwire*cscale}
Cw_delay_end  delay_end   vss         {cwire*cscale}
Cw_ramp_mid   ramp_mid    vss         {cwire*cscale}
Cw_load_mid   load_mid    vss         {cwire*cscale}
Cw_clock_1    clock_1     vss         {cwire*cscale}
Cw_mid_1      mid_1       vss         {cwire*cscale}
Cw_mid_2      mid_2       vss         {cwire*cscale}
Cw_clock_2    clock_2     vss         {cwire*cscale}
Cw_pck        pck         vss         {cwire*cscale}
Cw_gate_s     gate_s      vss         {cwire*cscale}
Cw_pulse_b    pulse_b     vss         {cwire*cscale}
Cw_pulse      pulse       vss         {cwire*cscale}
Cw_quad1_inv  quad1_inv   vss         {cwire*cscale}
Cw_quad0_inv  quad0_inv   vss         {cwire*cscale}
Cw_sel_ip     sel_ip      vss         {cwire*cscale}
Cw_sel_qp     sel_qp      vss         {cwire*cscale}
Cw_sel_in     sel_in      vss         {cwire*cscale}
Cw_sel_qn     sel_qn      vss         {cwire*cscale}
Cw_off_ip     off_ip      vss         {cwire*cscale}
Cw_off_qp     off_qp      vss         {cwire*cscale}
Cw_off_in     off_in      vss         {cwire*cscale}
Cw_off_qn     off_qn      vss         {cwire*cscale}
Cw_inj_ip     inj_ip      vss         {cwire*cscale}
Cw_inj_qp     inj_qp      vss         {cwire*cscale}
Cw_inj_in     inj_in      vss         {cwire*cscale}
Cw_inj_qn     inj_qn      vss         {cwire*cscale}

.ends pulsegen

* ---------------------------------------------------------------------------
* pulsegen_select: static quadrant select, both polarities
* ---------------------------------------------------------------------------
.subckt pulsegen_select a b c sel off vdd vss
Nstack_a      off         a           stack_1     vss   nmos_lvt  l=20n nfin=1      ; static, minimum size
Nstack_b      stack_1     b           stack_2     vss   nmos_lvt  l=20n nfin=1
Nstack_c      stack_2     c           vss         vss   nmos_lvt  l=20n nfin=1
Npull_a       off         a           vdd         vdd   pmos_lvt  l=20n nfin=1
Npull_b       off         b           vdd         vdd   pmos_lvt  l=20n nfin=1
Npull_c       off         c           vdd         vdd   pmos_lvt  l=20n nfin=1
Ninv_n        sel         off         vss         vss   nmos_lvt  l=20n nfin=1
Ninv_p        sel         off         vdd         vdd   pmos_lvt  l=20n nfin=1
Cw_stack_1    stack_1     vss         {cwire*cscale}
Cw_stack_2    stack_2     vss         {cwire*cscale}
.ends pulsegen_select
