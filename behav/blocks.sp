* ---------------------------------------------------------------------------
* blocks.sp: behavioural stand-ins of the small cells
* ---------------------------------------------------------------------------
.model behav_adc0   adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model behav_adcmid adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model behav_dac    dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
.model behav_inv    d_inverter rise_delay=1p fall_delay=1p
.model behav_buf    d_buffer rise_delay=15p fall_delay=15p
.model behav_and    d_and rise_delay=1p fall_delay=1p
.model behav_div8   d_fdiv div_factor=8 high_cycles=4
.model behav_dff    d_dff clk_delay=20p set_delay=1p reset_delay=1p

.subckt refbuf_behav refp refn ref refb nbias vdd vss
Aref  [%vd(refp refn)] [dref] behav_adc0
Ainv  dref drefb behav_inv
Adac  [dref drefb] [ref refb] behav_dac
.ends refbuf_behav

.subckt pulsegen_behav ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd vss
Ain   [ref quad1 quad0 inj_en] [dref dq1 dq0 den] behav_adcmid
Adel  dref ddel behav_buf
Adeli ddel ddelb behav_inv
Apul  [dref ddelb] dpulse behav_and
Aq1b  dq1 dq1b behav_inv
Aq0b  dq0 dq0b behav_inv
Aip   [dpulse den dq1b dq0b] dip behav_and
Aqp   [dpulse den dq1b dq0] dqp behav_and
Ain2  [dpulse den dq1 dq0b] din behav_and
Aqn   [dpulse den dq1 dq0] dqn behav_and
.model behav_half d_buffer rise_delay=16p fall_delay=16p
Ack   dref dpck behav_half
Aout  [dip din dqp dqn dpck] [inj_ip inj_in inj_qp inj_qn pck] behav_dac
.ends pulsegen_behav

.subckt div8_behav ck ckb out outb rst vdd vss
Ain   [%vd(ck ckb)] [dck] behav_adc0
Adiv  dck dout behav_div8
Ainv  dout doutb behav_inv
Aout  [dout doutb] [out outb] behav_dac
.ends div8_behav

.subckt bbpd_behav inp inn clk dec decb vdd vss
Ain   [%vd(inp inn)] [din] behav_adc0
Ack   [clk] [dclk] behav_adcmid
Aff   din dclk dnull dnull ddec ddecb behav_dff
Anull dnull behav_zero
.model behav_zero d_pulldown
Aout  [ddec ddecb] [dec decb] behav_dac
.ends bbpd_behav

.subckt bias_behav nbias pbias en vdd vss
Vn    nbias vss 0.30
Vp    vdd pbias 0.30
.ends bias_behav

.subckt outbuf_behav in out vdd vss
Ain   [in] [din] behav_adcmid
Aout  [din] [out] behav_dac
.ends outbuf_behav
