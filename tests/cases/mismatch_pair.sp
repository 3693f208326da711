* ---------------------------------------------------------------------------
* mismatch_pair.sp: a pair cell used twice, for the offset tests
* ---------------------------------------------------------------------------
.subckt pair inp inn outp outn vdd vss
Nin_p   outn  inp   tail  vss  nmos_slvt  l=20n  nfin=8   ; input pair
Nin_n   outp  inn   tail  vss  nmos_slvt  l=20n  nfin=8
Ntail   tail  vss   vss   vss  nmos_lvt   l=40n
+ nfin=4
Rload_p outp  vdd   {2k*rscale}
Rload_n outn  vdd   {2k*rscale}
Cw_tail tail  vss   {cwire*cscale}
.ends pair

Vdd vdd 0 0.7
Xfirst  a b c d vdd 0 pair
Xsecond c d a b vdd 0 pair
Nbias   e e 0 0 nmos_lvt l=20n nfin=2
Cload   c 0 {1f*cscale}
