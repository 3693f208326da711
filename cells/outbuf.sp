* ---------------------------------------------------------------------------
* outbuf.sp: AC-coupled tapered inverter buffer to a lane load
* ---------------------------------------------------------------------------
.subckt outbuf in out vdd vss

* input coupling
Ccpl       in      gate    {1.5f*cscale}                          ; pin stays below 0.7 fF in series with the gate

* self-biased input inverter
* The feedback resistor is kept at 1 Mohm so that a 0.5 V common-mode step at
* ring start-up recovers in under 3 ns at ss. A larger value lowers the pin
* load below 2 GHz but slows that recovery in proportion.
Rfb        gate    amp     {1meg*rscale}
Namp_p     amp     gate    vdd     vdd   pmos_lvt  l=20n nfin=1   ; 1 fin for the pin capacitance limit
Namp_n     amp     gate    vss     vss   nmos_lvt  l=20n nfin=1

* taper
Nsq_p      sq      amp     vdd     vdd   pmos_lvt  l=20n nfin=3   ; taper of about 3 per stage
Nsq_n      sq      amp     vss     vss   nmos_lvt  l=20n nfin=3
Npre_p     pre     sq      vdd     vdd   pmos_lvt  l=20n nfin=11  ; wider pull-up for equal edges at pre
Npre_n     pre     sq      vss     vss   nmos_lvt  l=20n nfin=9

* lane driver
Ndrv_p     out     pre     vdd     vdd   pmos_lvt  l=20n nfin=32  ; 20 ps edges into 40 fF at tt
Ndrv_n     out     pre     vss     vss   nmos_lvt  l=20n nfin=25

* wire loads
Cw_gate    gate    vss  {cwire*cscale}
Cw_amp     amp     vss  {cwire*cscale}
Cw_sq      sq      vss  {cwire*cscale}
Cw_pre     pre     vss  {cwire*cscale}
Cw_out     out     vss  {cwire*cscale}

.ends outbuf
