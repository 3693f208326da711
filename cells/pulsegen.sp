* ---------------------------------------------------------------------------
* pulsegen.sp: edge-to-pulse injection generator with quadrant steering
* ---------------------------------------------------------------------------
.subckt pulsegen ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd vss

* input buffer
Nin_n         ref_inv     ref         vss         vss   nmos_lvt  l=20n nfin=3      ; 3 fins keep the ref pin near 0.3 fF
Nin_p         ref_inv     ref         vdd         vdd   pmos_lvt  l=20n nfin=3
Nbuf_n        ref_buf     ref_inv     vss         vss   nmos_lvt  l=20n nfin=6      ; drives four gates and two delay stages
Nbuf_p        ref_buf     ref_inv     vdd         vdd   pmos_lvt  l=20n nfin=6

* pulse delay
* The pulse width is the time this node takes to fall at a fixed current, so
* it moves little with process. It follows the nbias current instead.
Nswitch_e     delay_end   ref_buf     source_end  vss   nmos_lvt  l=20n nfin=2      ; switch only, the mirror sets the current
Nsource_e0    source_end  nbias       vss         vss   nmos_lvt  l=40n nfin=1      ; 4 units so that offsets average, 20 uA in all
Nsource_e1    source_end  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_e2    source_end  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_e3    source_end  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nreset_e      delay_end   ref_buf     vdd         vdd   pmos_lvt  l=20n nfin=2      ; recharges during ref low
Cdelay_e      delay_end   vss         {0.25f*cscale}                                ; sets the width to about 31 ps at tt

* centre delay
* Twice the current into a load of the same mix of gate and ideal
* capacitance, so this node falls at half the pulse delay at every corner.
Nswitch_m     delay_mid   ref_buf     source_mid  vss   nmos_lvt  l=20n nfin=2      ; as the pulse delay
Nsource_m0    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1      ; 8 units, 40 uA in all
Nsource_m1    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_m2    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_m3    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_m4    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_m5    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_m6    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nsource_m7    source_mid  nbias       vss         vss   nmos_lvt  l=40n nfin=1
Nreset_m      delay_mid   ref_buf     vdd         vdd   pmos_lvt  l=20n nfin=2      ; as the pulse delay
Cdelay_m      delay_mid   vss         {0.2f*cscale}                                 ; trims pck to the pulse centre at tt

* quadrant decode
Nq1_n         quad1_inv   quad1       vss         vss   nmos_lvt  l=20n nfin=1      ; static level
Nq1_p         quad1_inv   quad1       vdd         vdd   pmos_lvt  l=20n nfin=1
Nq0_n         quad0_inv   quad0       vss         vss   nmos_lvt  l=20n nfin=1      ; static level
Nq0_p         quad0_inv   quad0       vdd         vdd   pmos_lvt  l=20n nfin=1
Xsel_ip       inj_en      quad1_inv   quad0_inv   sel_ip      vdd vss pulsegen_and3
Xsel_qp       inj_en      quad1_inv   quad0       sel_qp      vdd vss pulsegen_and3
Xsel_in       inj_en      quad1       quad0_inv   sel_in      vdd vss pulsegen_and3
Xsel_qn       inj_en      quad1       quad0       sel_qn      vdd vss pulsegen_and3

* output gates
* Each gate is written out in full so that a mismatch run, which offsets
* every device line, gives the four quadrants their own offsets.
* The start input sits next to the output and the static select at the
* bottom of the stack, so only the output node is discharged when the
* pulse starts.
Nstart_n_ip   nand_ip     ref_buf     stack1_ip   vss   nmos_lvt  l=20n nfin=4      ; three in series, 4 fins for a fast start
Nstop_n_ip    stack1_ip   delay_end   stack2_ip   vss   nmos_lvt  l=20n nfin=4
Nsel_n_ip     stack2_ip   sel_ip      vss         vss   nmos_lvt  l=20n nfin=4
Nstart_p_ip   nand_ip     ref_buf     vdd         vdd   pmos_lvt  l=20n nfin=2
Nstop_p_ip    nand_ip     delay_end   vdd         vdd   pmos_lvt  l=20n nfin=2      ; ends the pulse from the slow delay edge
Nsel_p_ip     nand_ip     sel_ip      vdd         vdd   pmos_lvt  l=20n nfin=1      ; holds the idle output low
Ndrv_n_ip     inj_ip      nand_ip     vss         vss   nmos_lvt  l=20n nfin=4      ; injection device gate, 1 fF
Ndrv_p_ip     inj_ip      nand_ip     vdd         vdd   pmos_lvt  l=20n nfin=4

Nstart_n_qp   nand_qp     ref_buf     stack1_qp   vss   nmos_lvt  l=20n nfin=4
Nstop_n_qp    stack1_qp   delay_end   stack2_qp   vss   nmos_lvt  l=20n nfin=4
Nsel_n_qp     stack2_qp   sel_qp      vss         vss   nmos_lvt  l=20n nfin=4
Nstart_p_qp   nand_qp     ref_buf     vdd         vdd   pmos_lvt  l=20n nfin=2
Nstop_p_qp    nand_qp     delay_end   vdd         vdd   pmos_lvt  l=20n nfin=2
Nsel_p_qp     nand_qp     sel_qp      vdd         vdd   pmos_lvt  l=20n nfin=1
Ndrv_n_qp     inj_qp      nand_qp     vss         vss   nmos_lvt  l=20n nfin=4
Ndrv_p_qp     inj_qp      nand_qp     vdd         vdd   pmos_lvt  l=20n nfin=4

Nstart_n_in   nand_in     ref_buf     stack1_in   vss   nmos_lvt  l=20n nfin=4
Nstop_n_in    stack1_in   delay_end   stack2_in   vss   nmos_lvt  l=20n nfin=4
Nsel_n_in     stack2_in   sel_in      vss         vss   nmos_lvt  l=20n nfin=4
Nstart_p_in   nand_in     ref_buf     vdd         vdd   pmos_lvt  l=20n nfin=2
Nstop_p_in    nand_in     delay_end   vdd         vdd   pmos_lvt  l=20n nfin=2
Nsel_p_in     nand_in     sel_in      vdd         vdd   pmos_lvt  l=20n nfin=1
Ndrv_n_in     inj_in      nand_in     vss         vss   nmos_lvt  l=20n nfin=4
Ndrv_p_in     inj_in      nand_in     vdd         vdd   pmos_lvt  l=20n nfin=4

Nstart_n_qn   nand_qn     ref_buf     stack1_qn   vss   nmos_lvt  l=20n nfin=4
Nstop_n_qn    stack1_qn   delay_end   stack2_qn   vss   nmos_lvt  l=20n nfin=4
Nsel_n_qn     stack2_qn   sel_qn      vss         vss   nmos_lvt  l=20n nfin=4
Nstart_p_qn   nand_qn     ref_buf     vdd         vdd   pmos_lvt  l=20n nfin=2
Nstop_p_qn    nand_qn     delay_end   vdd         vdd   pmos_lvt  l=20n nfin=2
Nsel_p_qn     nand_qn     sel_qn      vdd         vdd   pmos_lvt  l=20n nfin=1
Ndrv_n_qn     inj_qn      nand_qn     vss         vss   nmos_lvt  l=20n nfin=4
Ndrv_p_qn     inj_qn      nand_qn     vdd         vdd   pmos_lvt  l=20n nfin=4

* detector clock
Nclk1_n       clock_1     delay_mid   vss         vss   nmos_lvt  l=20n nfin=10     ; large, its gate is most of the delay_mid load
Nclk1_p       clock_1     delay_mid   vdd         vdd   pmos_lvt  l=20n nfin=8
Nclk2_n       clock_2     clock_1     vss         vss   nmos_lvt  l=20n nfin=4      ; taper to the driver
Nclk2_p       clock_2     clock_1     vdd         vdd   pmos_lvt  l=20n nfin=4
Npck_n        pck         clock_2     vss         vss   nmos_lvt  l=20n nfin=6      ; StrongARM clock input, 1.5 fF
Npck_p        pck         clock_2     vdd         vdd   pmos_lvt  l=20n nfin=6

* wire loads
Cw_ref_inv    ref_inv     vss         {cwire*cscale}
Cw_ref_buf    ref_buf     vss         {cwire*cscale}
Cw_delay_end  delay_end   vss         {cwire*cscale}
Cw_source_end source_end  vss         {cwire*cscale}
Cw_delay_mid  delay_mid   vss         {cwire*cscale}
Cw_source_mid source_mid  vss         {cwire*cscale}
Cw_clock_1    clock_1     vss         {cwire*cscale}
Cw_clock_2    clock_2     vss         {cwire*cscale}
Cw_quad1_inv  quad1_inv   vss         {cwire*cscale}
Cw_quad0_inv  quad0_inv   vss         {cwire*cscale}
Cw_sel_ip     sel_ip      vss         {cwire*cscale}
Cw_sel_qp     sel_qp      vss         {cwire*cscale}
Cw_sel_in     sel_in      vss         {cwire*cscale}
Cw_sel_qn     sel_qn      vss         {cwire*cscale}
Cw_nand_ip    nand_ip     vss         {cwire*cscale}
Cw_stack1_ip  stack1_ip   vss         {cwire*cscale}
Cw_stack2_ip  stack2_ip   vss         {cwire*cscale}
Cw_nand_qp    nand_qp     vss         {cwire*cscale}
Cw_stack1_qp  stack1_qp   vss         {cwire*cscale}
Cw_stack2_qp  stack2_qp   vss         {cwire*cscale}
Cw_nand_in    nand_in     vss         {cwire*cscale}
Cw_stack1_in  stack1_in   vss         {cwire*cscale}
Cw_stack2_in  stack2_in   vss         {cwire*cscale}
Cw_nand_qn    nand_qn     vss         {cwire*cscale}
Cw_stack1_qn  stack1_qn   vss         {cwire*cscale}
Cw_stack2_qn  stack2_qn   vss         {cwire*cscale}
Cw_inj_ip     inj_ip      vss         {cwire*cscale}
Cw_inj_qp     inj_qp      vss         {cwire*cscale}
Cw_inj_in     inj_in      vss         {cwire*cscale}
Cw_inj_qn     inj_qn      vss         {cwire*cscale}
Cw_pck        pck         vss         {cwire*cscale}

.ends pulsegen

* ---------------------------------------------------------------------------
* pulsegen_and3: static quadrant select
* ---------------------------------------------------------------------------
.subckt pulsegen_and3 a b c out vdd vss
Nstack_a      nand        a           stack_1     vss   nmos_lvt  l=20n nfin=1      ; static, minimum size
Nstack_b      stack_1     b           stack_2     vss   nmos_lvt  l=20n nfin=1
Nstack_c      stack_2     c           vss         vss   nmos_lvt  l=20n nfin=1
Npull_a       nand        a           vdd         vdd   pmos_lvt  l=20n nfin=1
Npull_b       nand        b           vdd         vdd   pmos_lvt  l=20n nfin=1
Npull_c       nand        c           vdd         vdd   pmos_lvt  l=20n nfin=1
Ninv_n        out         nand        vss         vss   nmos_lvt  l=20n nfin=1
Ninv_p        out         nand        vdd         vdd   pmos_lvt  l=20n nfin=1
Cw_stack_1    stack_1     vss         {cwire*cscale}
Cw_stack_2    stack_2     vss         {cwire*cscale}
Cw_nand       nand        vss         {cwire*cscale}
.ends pulsegen_and3
