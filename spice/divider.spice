* LO DIVIDER
.subckt divider clk_lo en clk_i clk_q clk_cmp vdd vss

* JOHNSON RING, I AND Q AT LO/4
xring_i clk_lo qn_q ring_i qn_i en vdd vss tspc_dff
xring_q clk_lo ring_i ring_q qn_q en vdd vss tspc_dff

* OUTPUT BUFFERS
* The ring nodes carry only the other flip-flop and a buffer, because at 1.0 V a ring that
* also drove the phase generators and the LO/16 chain divided by 5 or 6 near 3.3 GHz.
xbuf_i ring_i clk_i vdd vss logic_buf
xbuf_q ring_q clk_q vdd vss logic_buf

* LO/16 FROM I
xdiv8 clk_i qn_8 clk_8 qn_8 en vdd vss tspc_dff
xdiv16 clk_8 qn_16 clk_cmp qn_16 en vdd vss tspc_dff

* LOAD BALANCE
* clk_i clocks xdiv8, so clk_q gets one clock input. The ring's data inputs load ring_i and
* qn_q, so ring_q and qn_i get one data input each. The data dummies sit in precharge with qn
* tied high.
xdummy_clk clk_q vdd dummy_clk_q dummy_clk_qn en vdd vss tspc_dff
xdummy_q vss ring_q dummy_q vdd en vdd vss tspc_dff
xdummy_qn vss qn_i dummy_qn vdd en vdd vss tspc_dff
.ends divider
