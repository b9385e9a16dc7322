* =============================================================================
* sram_ctrl_cosim.sp            Sequencer in d_cosim with kit output buffers
* =============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sram_ctrl clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+ d11 d12 d13 d14 d15 tm0 tm1 pre_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1
+ din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11
+ din_l12 din_l13 din_l14 din_l15 tm_early tm_late vdd vss

* input bridges
* The bridges are referenced to ground, so vss must be the ground node. They
* carry the sequencer's delay, since d_cosim's own is kept at its least.
abridge_in [ clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 tm0 tm1 pre_n ]
+ [ q_clk q_rst_n q_cs q_we q_a0 q_a1 q_a2 q_a3 q_d0 q_d1 q_d2 q_d3 q_d4 q_d5
+ q_d6 q_d7 q_d8 q_d9 q_d10 q_d11 q_d12 q_d13 q_d14 q_d15 q_tm0 q_tm1 q_pre_n ] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=309p fall_delay=309p

* step marks
* d_cosim posts a group's outputs at once when the step ends within its delay
* of the group, and a second posting in the same step clears the first one's
* change flags, which drops those outputs. Each input change therefore ends a
* step here. The ramps of 1 s keep the bridge's own breakpoints out of every
* run, and its outputs drive nothing.
amark [ q_clk q_rst_n q_cs q_we q_a0 q_a1 q_a2 q_a3 q_d0 q_d1 q_d2 q_d3 q_d4
+ q_d5 q_d6 q_d7 q_d8 q_d9 q_d10 q_d11 q_d12 q_d13 q_d14 q_d15 q_tm0 q_tm1
+ q_pre_n ]
+ [ m_clk m_rst_n m_cs m_we m_a0 m_a1 m_a2 m_a3 m_d0 m_d1 m_d2 m_d3 m_d4 m_d5
+ m_d6 m_d7 m_d8 m_d9 m_d10 m_d11 m_d12 m_d13 m_d14 m_d15 m_tm0 m_tm1
+ m_pre_n ] seq_mark
.model seq_mark dac_bridge out_low=0 out_high=1 t_rise=1 t_fall=1

* latches and decode
* signoff replaces $ROOT with the project root. Plain ngspice does not expand
* it in a model string, so it must be replaced in a copy of this file.
* The delay is d_cosim's least, so a group that still shares a step with a
* later one (closer to the step's start than ngspice's least breakpoint
* spacing) makes d_cosim cut the step there rather than post it at once.
* Every transient needs a maximum step (tran 10p 35n 0 50p). Without one the
* step truncation of d_cosim fails with "timestep too small" at clock edges or
* at the stop time.
acore [ q_pre_n q_tm1 q_tm0 q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7
+ q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_a3 q_a2 q_a1 q_a0 q_we q_cs q_rst_n
+ q_clk ]
+ [ r_tm_late r_tm_early r_din_l15 r_din_l14 r_din_l13 r_din_l12 r_din_l11
+ r_din_l10 r_din_l9 r_din_l8 r_din_l7 r_din_l6 r_din_l5 r_din_l4 r_din_l3
+ r_din_l2 r_din_l1 r_din_l0 r_a_l3 r_a_l2 r_a_l1 r_a_l0 r_we_l r_cs_l ] seq_core
.model seq_core d_cosim simulation="$ROOT/build/sram_ctrl_cosim.so"
+ delay=1p

* output bridges
abridge_out [ r_cs_l r_we_l r_a_l0 r_a_l1 r_a_l2 r_a_l3 r_din_l0 r_din_l1
+ r_din_l2 r_din_l3 r_din_l4 r_din_l5 r_din_l6 r_din_l7 r_din_l8 r_din_l9
+ r_din_l10 r_din_l11 r_din_l12 r_din_l13 r_din_l14 r_din_l15 r_tm_early
+ r_tm_late ]
+ [ u_cs_l u_we_l u_a_l0 u_a_l1 u_a_l2 u_a_l3 u_din_l0 u_din_l1 u_din_l2
+ u_din_l3 u_din_l4 u_din_l5 u_din_l6 u_din_l7 u_din_l8 u_din_l9 u_din_l10
+ u_din_l11 u_din_l12 u_din_l13 u_din_l14 u_din_l15 u_tm_early u_tm_late ] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

* output buffers
xbuf_cs_l     u_cs_l     vss vss vdd vdd cs_l     sky130_fd_sc_hd__buf_2
xbuf_we_l     u_we_l     vss vss vdd vdd we_l     sky130_fd_sc_hd__buf_2
xbuf_a_l0     u_a_l0     vss vss vdd vdd a_l0     sky130_fd_sc_hd__buf_2
xbuf_a_l1     u_a_l1     vss vss vdd vdd a_l1     sky130_fd_sc_hd__buf_2
xbuf_a_l2     u_a_l2     vss vss vdd vdd a_l2     sky130_fd_sc_hd__buf_2
xbuf_a_l3     u_a_l3     vss vss vdd vdd a_l3     sky130_fd_sc_hd__buf_2
xbuf_din_l0   u_din_l0   vss vss vdd vdd din_l0   sky130_fd_sc_hd__buf_2
xbuf_din_l1   u_din_l1   vss vss vdd vdd din_l1   sky130_fd_sc_hd__buf_2
xbuf_din_l2   u_din_l2   vss vss vdd vdd din_l2   sky130_fd_sc_hd__buf_2
xbuf_din_l3   u_din_l3   vss vss vdd vdd din_l3   sky130_fd_sc_hd__buf_2
xbuf_din_l4   u_din_l4   vss vss vdd vdd din_l4   sky130_fd_sc_hd__buf_2
xbuf_din_l5   u_din_l5   vss vss vdd vdd din_l5   sky130_fd_sc_hd__buf_2
xbuf_din_l6   u_din_l6   vss vss vdd vdd din_l6   sky130_fd_sc_hd__buf_2
xbuf_din_l7   u_din_l7   vss vss vdd vdd din_l7   sky130_fd_sc_hd__buf_2
xbuf_din_l8   u_din_l8   vss vss vdd vdd din_l8   sky130_fd_sc_hd__buf_2
xbuf_din_l9   u_din_l9   vss vss vdd vdd din_l9   sky130_fd_sc_hd__buf_2
xbuf_din_l10  u_din_l10  vss vss vdd vdd din_l10  sky130_fd_sc_hd__buf_2
xbuf_din_l11  u_din_l11  vss vss vdd vdd din_l11  sky130_fd_sc_hd__buf_2
xbuf_din_l12  u_din_l12  vss vss vdd vdd din_l12  sky130_fd_sc_hd__buf_2
xbuf_din_l13  u_din_l13  vss vss vdd vdd din_l13  sky130_fd_sc_hd__buf_2
xbuf_din_l14  u_din_l14  vss vss vdd vdd din_l14  sky130_fd_sc_hd__buf_2
xbuf_din_l15  u_din_l15  vss vss vdd vdd din_l15  sky130_fd_sc_hd__buf_2
xbuf_tm_early u_tm_early vss vss vdd vdd tm_early sky130_fd_sc_hd__buf_2
xbuf_tm_late  u_tm_late  vss vss vdd vdd tm_late  sky130_fd_sc_hd__buf_2

.ends sram_ctrl
