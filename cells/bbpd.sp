* ---------------------------------------------------------------------------
* bbpd.sp: StrongARM bang-bang detector with NAND SR latch
* ---------------------------------------------------------------------------
.subckt bbpd inp inn clk dec decb vdd vss

* clock buffer
Nckb_n    ckb   clk   vss   vss   nmos_lvt  l=20n nfin=2   ; keeps the clk pin near 0.2 fF
Nckb_p    ckb   clk   vdd   vdd   pmos_lvt  l=20n nfin=2
Nck_n     ck    ckb   vss   vss   nmos_lvt  l=20n nfin=4   ; drives the tail and two precharge gates
Nck_p     ck    ckb   vdd   vdd   pmos_lvt  l=20n nfin=4

* tail
Ntail     tail  ck    vss   vss   nmos_lvt  l=20n nfin=6   ; holds the pair sources near vss at 0.25 V common mode
Cd_tail   tail  vss   {2f*cscale}                         ; diffusion of the 14 fins on this node, which the kit's models leave out; unloaded, the trapezoidal rule rang it at ff

* input pair
Npair_p   dp    inp   tail  vss   nmos_slvt l=20n nfin=4   ; slvt for 0.25 V common mode, 4 fins within the 0.5 fF pin limit
Npair_n   dn    inn   tail  vss   nmos_slvt l=20n nfin=4

* kickback neutralisation
Cneut_p   inp   dn    {0.05f*cscale}                      ; 0.7 of the pair gate-drain capacitance, least differential kick
Cneut_n   inn   dp    {0.05f*cscale}

* latch
Nlatch_np on    op    dp    vss   nmos_lvt  l=20n nfin=2
Nlatch_nn op    on    dn    vss   nmos_lvt  l=20n nfin=2
Nlatch_pp on    op    vdd   vdd   pmos_lvt  l=20n nfin=2
Nlatch_pn op    on    vdd   vdd   pmos_lvt  l=20n nfin=2

* precharge
* The pair drains are not precharged. The latch NMOS lifts them to a threshold below vdd,
* which saves that part of the integration at 0.25 V common mode and slow, cold corners.
Npre_on   on    ck    vdd   vdd   pmos_lvt  l=20n nfin=1
Npre_op   op    ck    vdd   vdd   pmos_lvt  l=20n nfin=1

* SR latch
* on and op drive the bottom device of each NAND, whose source is vss in every state.
* On the top device their load followed the stored decision, with over 10 mV of hysteresis.
Nset_na   dec   decb  set   vss   nmos_lvt  l=20n nfin=2
Nset_nb   set   on    vss   vss   nmos_lvt  l=20n nfin=2
Nset_pa   dec   on    vdd   vdd   pmos_lvt  l=20n nfin=2   ; 2 fins, a falling output waits for the other NAND
Nset_pb   dec   decb  vdd   vdd   pmos_lvt  l=20n nfin=2
Nreset_na decb  dec   reset vss   nmos_lvt  l=20n nfin=2
Nreset_nb reset op    vss   vss   nmos_lvt  l=20n nfin=2
Nreset_pa decb  op    vdd   vdd   pmos_lvt  l=20n nfin=2
Nreset_pb decb  dec   vdd   vdd   pmos_lvt  l=20n nfin=2

* wire loads
Cw_ckb    ckb   vss   {cwire*cscale}
Cw_ck     ck    vss   {cwire*cscale}
Cw_tail   tail  vss   {cwire*cscale}
Cw_dp     dp    vss   {cwire*cscale}
Cw_dn     dn    vss   {cwire*cscale}
Cw_on     on    vss   {cwire*cscale}
Cw_op     op    vss   {cwire*cscale}
Cw_set    set   vss   {cwire*cscale}
Cw_reset  reset vss   {cwire*cscale}
Cw_dec    dec   vss   {cwire*cscale}
Cw_decb   decb  vss   {cwire*cscale}

.ends bbpd
