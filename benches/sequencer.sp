* ==============================================================================
* sequencer.sp    Soft-start RTL co-simulated through d_cosim
* ==============================================================================
* Build build/rtl/soft_start.vvp first (make rtl). The including deck sets
* .param hold and drives clk, rst_n and en between 0 and vlogic.

* input bridges
Aseq_in [clk rst_n en] [seq_clk seq_rst_n seq_en] seq_adc
.model seq_adc adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}
+ rise_delay=10p fall_delay=10p

* hold count bits
Vseq_h7  seq_ha7  0  {vlogic*(floor(hold/128) % 2)}
Vseq_h6  seq_ha6  0  {vlogic*(floor(hold/64)  % 2)}
Vseq_h5  seq_ha5  0  {vlogic*(floor(hold/32)  % 2)}
Vseq_h4  seq_ha4  0  {vlogic*(floor(hold/16)  % 2)}
Vseq_h3  seq_ha3  0  {vlogic*(floor(hold/8)   % 2)}
Vseq_h2  seq_ha2  0  {vlogic*(floor(hold/4)   % 2)}
Vseq_h1  seq_ha1  0  {vlogic*(floor(hold/2)   % 2)}
Vseq_h0  seq_ha0  0  {vlogic*(floor(hold)     % 2)}
Aseq_hold [seq_ha7 seq_ha6 seq_ha5 seq_ha4 seq_ha3 seq_ha2 seq_ha1 seq_ha0]
+ [seq_h7 seq_h6 seq_h5 seq_h4 seq_h3 seq_h2 seq_h1 seq_h0] seq_adc

* sequencer RTL
* Inputs follow the port order of soft_start, hold_cycles most significant
* bit first.
Aseq_rtl [seq_clk seq_rst_n seq_en seq_h7 seq_h6 seq_h5 seq_h4 seq_h3 seq_h2
+ seq_h1 seq_h0] [seq_release] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/soft_start.vvp"] delay=10p

* output bridge and wire
Aseq_out [seq_release] [seq_drive] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vlogic} out_undef={0.5*vlogic}
+ t_rise=1n t_fall=1n
Rseq_out  seq_drive  release  100
Cseq_out  release    0        20f
