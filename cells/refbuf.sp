* ---------------------------------------------------------------------------
* refbuf.sp: differential forwarded clock to CMOS buffer
* ---------------------------------------------------------------------------
.subckt refbuf refp refn ref refb nbias vdd vss

* nbias is left unconnected. Each amplifier sets its own tail currents from
* the input common mode, which keeps 0.30 to 0.45 V inside its range.

* amplifier a, high when refp leads
Ntail_pa   tailp_a  self_a   vdd      vdd   pmos_slvt l=20n nfin=8      ; slvt and 8 fins keep the PMOS half strong at 0.45 V CM
Nself_pa   self_a   refp     tailp_a  vdd   pmos_slvt l=20n nfin=8      ; copies the output pair, so self_a sits at its threshold
Nself_na   self_a   refp     tailn_a  vss   nmos_lvt  l=20n nfin=4      ; copies the output pair
Ntail_na   tailn_a  self_a   vss      vss   nmos_lvt  l=20n nfin=4      ; 4 fins give enough pull-down at 0.30 V CM
Nout_pa    amp_a    refn     tailp_a  vdd   pmos_slvt l=20n nfin=8      ; as the PMOS tail
Nout_na    amp_a    refn     tailn_a  vss   nmos_lvt  l=20n nfin=4      ; as the NMOS tail

* amplifier b, high when refn leads
Ntail_pb   tailp_b  self_b   vdd      vdd   pmos_slvt l=20n nfin=8      ; as amplifier a
Nself_pb   self_b   refn     tailp_b  vdd   pmos_slvt l=20n nfin=8      ; as amplifier a
Nself_nb   self_b   refn     tailn_b  vss   nmos_lvt  l=20n nfin=4      ; as amplifier a
Ntail_nb   tailn_b  self_b   vss      vss   nmos_lvt  l=20n nfin=4      ; as amplifier a
Nout_pb    amp_b    refp     tailp_b  vdd   pmos_slvt l=20n nfin=8      ; as amplifier a
Nout_nb    amp_b    refp     tailn_b  vss   nmos_lvt  l=20n nfin=4      ; as amplifier a

* restoring inverters
Ninv_na    mid_a    amp_a    vss      vss   nmos_lvt  l=20n nfin=3      ; light load on the amplifier
Ninv_pa    mid_a    amp_a    vdd      vdd   pmos_lvt  l=20n nfin=3
Ninv_nb    mid_b    amp_b    vss      vss   nmos_lvt  l=20n nfin=3      ; as side a
Ninv_pb    mid_b    amp_b    vdd      vdd   pmos_lvt  l=20n nfin=3

* cross-coupled keepers
Nkeep_na   mid_a    mid_b    vss      vss   nmos_lvt  l=20n nfin=1      ; weak, aligns the crossings of ref and refb
Nkeep_pa   mid_a    mid_b    vdd      vdd   pmos_lvt  l=20n nfin=1
Nkeep_nb   mid_b    mid_a    vss      vss   nmos_lvt  l=20n nfin=1
Nkeep_pb   mid_b    mid_a    vdd      vdd   pmos_lvt  l=20n nfin=1

* output drivers
Ndrv_na    ref      mid_a    vss      vss   nmos_lvt  l=20n nfin=4      ; pulsegen, detector and logic, about 3 fF
Ndrv_pa    ref      mid_a    vdd      vdd   pmos_lvt  l=20n nfin=4
Ndrv_nb    refb     mid_b    vss      vss   nmos_lvt  l=20n nfin=2      ; about 1 fF
Ndrv_pb    refb     mid_b    vdd      vdd   pmos_lvt  l=20n nfin=2

* wire loads
Cw_tailp_a tailp_a  vss      {cwire*cscale}
Cw_tailn_a tailn_a  vss      {cwire*cscale}
Cw_self_a  self_a   vss      {cwire*cscale}
Cw_amp_a   amp_a    vss      {cwire*cscale}
Cw_tailp_b tailp_b  vss      {cwire*cscale}
Cw_tailn_b tailn_b  vss      {cwire*cscale}
Cw_self_b  self_b   vss      {cwire*cscale}
Cw_amp_b   amp_b    vss      {cwire*cscale}
Cw_mid_a   mid_a    vss      {cwire*cscale}
Cw_mid_b   mid_b    vss      {cwire*cscale}
Cw_ref     ref      vss      {cwire*cscale}
Cw_refb    refb     vss      {cwire*cscale}

.ends refbuf
