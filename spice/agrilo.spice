.subckt agrilo vdd vss en rst_n band0 band1 band2 band3 band4 vref_lo vref_hi
+ lo_p lo_n vlo code0 code1 code2 code3 code4 ready alarm

* VCO AND LO BUFFER
xcore lo_p lo_n band0 band1 band2 band3 band4 en vref_lo vdd vss vco_core
xbuffer lo_p lo_n clk_lo lo_arm en vdd vss lo_buffer

* DIVIDER
* I and Q at LO/4 from a Johnson ring, one LO period apart, and LO/16 from I
xdivider clk_lo en clk_i clk_q clk_cmp vdd vss divider

* CONVERTER
xconverter vdd vss vlo clk_i clk_q code0 code1 code2 code3 code4 converter

* WINDOW COMPARATORS
xcmp_lo vlo vref_lo clk_cmp inside_lo below vdd vss comparator
xcmp_hi vlo vref_hi clk_cmp above inside_hi vdd vss comparator

* START-UP
xstartup vdd vss vlo vref_lo en pre_en clk_cmp lo_p lo_arm startup

* LOGIC
* The bench defines the d_cosim model dcm_logic, because only it knows where the compiled logic lies.
* Bridges carry explicit edges and a single threshold. A band between in_low and
* in_high makes the logic see x on every clock edge, which Verilog counts as a posedge.
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
a_in [en rst_n clk_cmp below above] [d_en d_rst_n d_clk d_below d_above] logic_in
a_logic [d_en d_rst_n d_clk d_below d_above] [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_pre d_ready d_alarm] dcm_logic
a_out [d_mod0 d_mod1 d_mod2 d_mod3 d_mod4 d_pre d_ready d_alarm] [raw0 raw1 raw2 raw3 raw4 raw_pre raw_ready raw_alarm] logic_out

* Output buffers restore rail levels and drive both the module enables and the code pins
xbuf0 raw0 code0 vdd vss logic_buf
xbuf1 raw1 code1 vdd vss logic_buf
xbuf2 raw2 code2 vdd vss logic_buf
xbuf3 raw3 code3 vdd vss logic_buf
xbuf4 raw4 code4 vdd vss logic_buf
xbuf_pre raw_pre pre_en vdd vss logic_buf
xbuf_ready raw_ready ready vdd vss logic_buf
xbuf_alarm raw_alarm alarm vdd vss logic_buf
.ends agrilo
