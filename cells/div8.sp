* ---------------------------------------------------------------------------
* div8.sp: TSPC divide-by-8 with AC-coupled clock buffer
* ---------------------------------------------------------------------------
.subckt div8 ck ckb out outb rst vdd vss

* input coupling
Ccpl_p     ck      gate_p  {1.5f*cscale}                          ; pin stays below 0.5 fF in series with the gate
Ccpl_n     ckb     gate_n  {1.5f*cscale}

* self-biased input inverters
* The ckb side copies the ck side device for device so that both ring nodes
* see the same load. Only the ck side clocks the divider.
Rfb_p      gate_p  amp_p   {4meg*rscale}                          ; 4 Mohm keeps the Miller load on the pin low at 2 GHz
Rfb_n      gate_n  amp_n   {4meg*rscale}
Namp_pp    amp_p   gate_p  vdd     vdd   pmos_lvt  l=20n nfin=1   ; 1 fin for the pin capacitance limit
Namp_pn    amp_p   gate_p  vss     vss   nmos_lvt  l=20n nfin=1
Namp_np    amp_n   gate_n  vdd     vdd   pmos_lvt  l=20n nfin=1
Namp_nn    amp_n   gate_n  vss     vss   nmos_lvt  l=20n nfin=1

* squaring stage
* The slvt pull-up raises this threshold about 30 mV above the self-bias
* point, so a stopped ring leaves clk1 low and every stage in precharge.
Nsq_pp     sq_p    amp_p   vdd     vdd   pmos_slvt l=20n nfin=2   ; threshold offset for a defined rest state
Nsq_pn     sq_p    amp_p   vss     vss   nmos_lvt  l=20n nfin=2
Nsq_np     sq_n    amp_n   vdd     vdd   pmos_slvt l=20n nfin=2
Nsq_nn     sq_n    amp_n   vss     vss   nmos_lvt  l=20n nfin=2

* clock gate
Ngate_pr   gate_m  rst     vdd     vdd   pmos_lvt  l=20n nfin=4   ; stacked pull-up, 4 fins for an 11 GHz clock
Ngate_pc   clk1    sq_p    gate_m  vdd   pmos_lvt  l=20n nfin=4
Ngate_nc   clk1    sq_p    vss     vss   nmos_lvt  l=20n nfin=2
Ngate_nr   clk1    rst     vss     vss   nmos_lvt  l=20n nfin=2
Ndummy_p   dummy   sq_n    vdd     vdd   pmos_lvt  l=20n nfin=4   ; matches the clock gate load on sq_p
Ndummy_n   dummy   sq_n    vss     vss   nmos_lvt  l=20n nfin=2

* divide by 8
* Hold rst high at time zero. With rst low and no input clock the stage
* outputs are held only by leakage, and the operating point fails at ff.
Xstage_1   clk1    q1      rst     vdd   vss   div8_tspc
Xstage_2   q1      q2      rst     vdd   vss   div8_tspc
Xstage_3   q2      q3      rst     vdd   vss   div8_tspc

* output drivers
* The pass gate on the outb side matches the extra inverter on the out side.
Nmid_p     q3b     q3      vdd     vdd   pmos_lvt  l=20n nfin=2
Nmid_n     q3b     q3      vss     vss   nmos_lvt  l=20n nfin=2
Nout_p     out     q3b     vdd     vdd   pmos_lvt  l=20n nfin=3   ; 1.5 fF of detector and logic load
Nout_n     out     q3b     vss     vss   nmos_lvt  l=20n nfin=3
Npass_p    q3d     vss     q3      vdd   pmos_lvt  l=20n nfin=1
Npass_n    q3d     vdd     q3      vss   nmos_lvt  l=20n nfin=1
Noutb_p    outb    q3d     vdd     vdd   pmos_lvt  l=20n nfin=1   ; 0.5 fF detector load
Noutb_n    outb    q3d     vss     vss   nmos_lvt  l=20n nfin=1

* wire loads
Cw_gate_p  gate_p  vss  {cwire*cscale}
Cw_gate_n  gate_n  vss  {cwire*cscale}
Cw_amp_p   amp_p   vss  {cwire*cscale}
Cw_amp_n   amp_n   vss  {cwire*cscale}
Cw_sq_p    sq_p    vss  {cwire*cscale}
Cw_sq_n    sq_n    vss  {cwire*cscale}
Cw_gate_m  gate_m  vss  {cwire*cscale}
Cw_clk1    clk1    vss  {cwire*cscale}
Cw_dummy   dummy   vss  {cwire*cscale}
Cw_q1      q1      vss  {cwire*cscale}
Cw_q2      q2      vss  {cwire*cscale}
Cw_q3      q3      vss  {cwire*cscale}
Cw_q3b     q3b     vss  {cwire*cscale}
Cw_q3d     q3d     vss  {cwire*cscale}
Cw_out     out     vss  {cwire*cscale}
Cw_outb    outb    vss  {cwire*cscale}

.ends div8

* toggle stage
.subckt div8_tspc clk q rst vdd vss

* input latch
Nlat_pd    lat_m   q       vdd     vdd   pmos_lvt  l=20n nfin=2   ; stacked pull-up, 2 fins to match the pull-down
Nlat_pc    n1      clk     lat_m   vdd   pmos_lvt  l=20n nfin=2
Nlat_nd    n1      q       vss     vss   nmos_lvt  l=20n nfin=1

* evaluate
Neval_p    n2      clk     vdd     vdd   pmos_lvt  l=20n nfin=1
Neval_nd   n2      n1      eval_m  vss   nmos_lvt  l=20n nfin=2   ; stacked pull-down sets the rising delay of q
Neval_nc   eval_m  clk     vss     vss   nmos_lvt  l=20n nfin=2

* output
Nq_p       q       n2      vdd     vdd   pmos_lvt  l=20n nfin=2   ; 2 fins even out the rise and fall delay for duty
Nq_nc      q       clk     q_m     vss   nmos_lvt  l=20n nfin=2
Nq_nd      q_m     n2      vss     vss   nmos_lvt  l=20n nfin=2
Nq_reset   q       rst     vss     vss   nmos_lvt  l=20n nfin=1

* wire loads
Cw_lat_m   lat_m   vss  {cwire*cscale}
Cw_n1      n1      vss  {cwire*cscale}
Cw_n2      n2      vss  {cwire*cscale}
Cw_eval_m  eval_m  vss  {cwire*cscale}
Cw_q_m     q_m     vss  {cwire*cscale}

.ends div8_tspc
