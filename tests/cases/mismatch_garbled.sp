* ---------------------------------------------------------------------------
* mismatch_garbled.sp: a transistor line with its model missing
* ---------------------------------------------------------------------------
.subckt pair inp inn outp outn vdd vss
Nin_p   outn  inp   tail  vss  l=20n  nfin=8
Nin_n   outp  inn   tail  vss  nmos_slvt  l=20n  nfin=8
.ends pair

Xfirst  a b c d vdd 0 pair
