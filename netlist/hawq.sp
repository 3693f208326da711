* ---------------------------------------------------------------------------
* hawq.sp: top level of the quadrature injection-locked multiplier
* ---------------------------------------------------------------------------
.subckt hawq refp refn ck0 ck90 ck180 ck270 ref ckl ckword dec_rep dec_main
+ div_rst range_rep1 range_rep0 range_main1 range_main0 band_rep3 band_rep2 band_rep1 band_rep0
+ code_rep9 code_rep8 code_rep7 code_rep6 code_rep5 code_rep4 code_rep3 code_rep2 code_rep1 code_rep0
+ band_main3 band_main2 band_main1 band_main0
+ code_main9 code_main8 code_main7 code_main6 code_main5 code_main4 code_main3 code_main2 code_main1
+ code_main0 det8 det7 det6 det5 det4 det3 det2 det1 det0 det_sel quad1 quad0 inj_en en rst_rep vdd vss

* Every net below is a cell's output and carries its wire load inside that cell.

* bias
Xbias       nbias pbias en vdd vss bias

* reference path
Xrefbuf     refp refn ref refb nbias vdd vss refbuf
Xpulsegen   ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd vss pulsegen

* ---------------------------------------------------------------------------
* Main ring
* ---------------------------------------------------------------------------
Xring_main  inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn range_main1 range_main0
+           band_main3 band_main2 band_main1 band_main0
+           code_main9 code_main8 code_main7 code_main6 code_main5 code_main4 code_main3 code_main2
+           code_main1 code_main0 det8 det7 det6 det5 det4 det3 det2 det1 det0 det_sel en
+           nbias pbias vdd vss ring
Xbuf_0      ip ck0 vdd vss outbuf
Xbuf_90     qp ck90 vdd vss outbuf
Xbuf_180    in ck180 vdd vss outbuf
Xbuf_270    qn ck270 vdd vss outbuf
Xdiv_main   ip in ckword ckwordb div_rst vdd vss div8
Xbbpd_main  tapp tapn pck dec_main dec_mainb vdd vss bbpd

* dummy divider input on Q
* Held in reset so that it never switches. Its input buffer loads qp and qn
* as the divider loads ip and in.
Xdivq_main  qp qn divq_main divq_mainb vdd vdd vss div8

* ---------------------------------------------------------------------------
* Replica ring, loaded as the main ring
* ---------------------------------------------------------------------------
* Its injection inputs and detune are held at zero.
Xring_rep   vss vss vss vss rip rin rqp rqn rtapp rtapn range_rep1 range_rep0
+           band_rep3 band_rep2 band_rep1 band_rep0
+           code_rep9 code_rep8 code_rep7 code_rep6 code_rep5 code_rep4 code_rep3 code_rep2
+           code_rep1 code_rep0 vss vss vss vss vss vss vss vss vss vss en
+           nbias pbias vdd vss ring
Xrbuf_0     rip rck0 vdd vss outbuf
Xrbuf_90    rqp rck90 vdd vss outbuf
Xrbuf_180   rin rck180 vdd vss outbuf
Xrbuf_270   rqn rck270 vdd vss outbuf

* lane loads of the replica's buffers
Crck0       rck0 vss {40f*cscale}
Crck90      rck90 vss {40f*cscale}
Crck180     rck180 vss {40f*cscale}
Crck270     rck270 vss {40f*cscale}

* The divider clocks the logic, so its reset comes from the IP's reset pin
* through rst_rep, never from the logic.
Xdiv_rep    rip rin ckl cklb rst_rep vdd vss div8
Xdivq_rep   rqp rqn divq_rep divq_repb vdd vdd vss div8

* dummy detector, clocked as bbpd B
Xbbpd_dummy rtapp rtapn pck rdec rdecb vdd vss bbpd
Xbbpd_rep   ckl cklb ref dec_rep dec_repb vdd vss bbpd

.ends hawq
