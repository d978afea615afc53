sky130_ds_sc_7t clocked energy bench
* ============================================================================
* energy per clock cycle of sync2 against two sky130_fd_sc_hd__dfrtp_N in series
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param load     = 5f
.param lead     = 0.5n
.param period   = 5n
.param cycles   = 2

* RESET_B is released before the quiet window, in which leakage is taken with
* CLK and D low. Each figure covers whole cycles from lead before a rising CLK
* edge. Two cycles are taken, because with D toggling Q rises in one cycle and
* falls in the next, and only the pair starts and ends in the same state.
* D is low for the first window. It rises at falling edge 2, so both stages
* hold 1 from edge 5, and toggles from falling edge 7, so both stages toggle
* from edge 9. D changes only at falling CLK edges, so setup and hold are met.
.param t_quiet  = 2.5n
.param t_still  = 4n
.param t_clock0 = 5n
.param t_clock1 = 30n
.param t_toggle = 50n
.param t_end    = 59.5n

* supply and inputs
Vdd   vdd  0  {vdd}
Vrst  rst  0  pwl(0n 0 0.5n 0 0.55n {vdd})
Vclk  clk  0  pwl(0n 0 5n 0 5.05n {vdd} 7.5n {vdd}
+ 7.55n 0 10n 0 10.05n {vdd} 12.5n {vdd}
+ 12.55n 0 15n 0 15.05n {vdd} 17.5n {vdd}
+ 17.55n 0 20n 0 20.05n {vdd} 22.5n {vdd}
+ 22.55n 0 25n 0 25.05n {vdd} 27.5n {vdd}
+ 27.55n 0 30n 0 30.05n {vdd} 32.5n {vdd}
+ 32.55n 0 35n 0 35.05n {vdd} 37.5n {vdd}
+ 37.55n 0 40n 0 40.05n {vdd} 42.5n {vdd}
+ 42.55n 0 45n 0 45.05n {vdd} 47.5n {vdd}
+ 47.55n 0 50n 0 50.05n {vdd} 52.5n {vdd}
+ 52.55n 0 55n 0 55.05n {vdd} 57.5n {vdd}
+ 57.55n 0)
Vd    d    0  pwl(0n 0 17.5n 0 17.55n {vdd} 42.5n {vdd}
+ 42.55n 0 47.5n 0 47.55n {vdd} 52.5n {vdd}
+ 52.55n 0 57.5n 0 57.55n {vdd})

* Gear integration, because the trapezoidal rule rings on the supply current
* after the release and buries the leakage. The default gmin would add as
* much again to the leakage. A 10 ps step keeps the figures within 0.5 % of
* a 5 ps step.
.option method=gear gmin=1e-15
.tran 1p {t_end} 0 10p

* ----------------------------------------------------------------------------
* sky130_ds_sc_7t__sync2_1 (sync2_1), with its own sense sources
* ----------------------------------------------------------------------------
Vpwr_sync2_1  vdd        pwr_sync2_1  0
Vpb_sync2_1   vdd        pb_sync2_1   0
Vd_sync2_1    d          d_sync2_1    0
Vclk_sync2_1  clk        clk_sync2_1  0
Xsync2_1      clk_sync2_1 d_sync2_1 rst q_sync2_1 0 0 pb_sync2_1 pwr_sync2_1  sky130_ds_sc_7t__sync2_1
Csync2_1      q_sync2_1  0            {load}

.meas tran  sync2_1_i_leak         avg    par('i(vpwr_sync2_1)+i(vpb_sync2_1)')  from={t_quiet}                   to={t_still}
.meas tran  sync2_1_q_clock0       integ  par('i(vpwr_sync2_1)+i(vpb_sync2_1)')  from={t_clock0-lead}             to={t_clock0+2*period-lead}
.meas tran  sync2_1_q_clock0_clk1  integ  i(vclk_sync2_1)                        from={t_clock0-lead}             to={t_clock0+0.5*period-lead}
.meas tran  sync2_1_q_clock0_clk2  integ  i(vclk_sync2_1)                        from={t_clock0+1*period-lead}    to={t_clock0+1.5*period-lead}
.meas tran  sync2_1_clock0_fj      param='vdd*(sync2_1_q_clock0 - sync2_1_i_leak*cycles*period + sync2_1_q_clock0_clk1 + sync2_1_q_clock0_clk2)/cycles*1e15'
.meas tran  sync2_1_q_clock1       integ  par('i(vpwr_sync2_1)+i(vpb_sync2_1)')  from={t_clock1-lead}             to={t_clock1+2*period-lead}
.meas tran  sync2_1_q_clock1_clk1  integ  i(vclk_sync2_1)                        from={t_clock1-lead}             to={t_clock1+0.5*period-lead}
.meas tran  sync2_1_q_clock1_clk2  integ  i(vclk_sync2_1)                        from={t_clock1+1*period-lead}    to={t_clock1+1.5*period-lead}
.meas tran  sync2_1_clock1_fj      param='vdd*(sync2_1_q_clock1 - sync2_1_i_leak*cycles*period + sync2_1_q_clock1_clk1 + sync2_1_q_clock1_clk2)/cycles*1e15'
.meas tran  sync2_1_q_toggle       integ  par('i(vpwr_sync2_1)+i(vpb_sync2_1)')  from={t_toggle-lead}             to={t_toggle+2*period-lead}
.meas tran  sync2_1_q_toggle_clk1  integ  i(vclk_sync2_1)                        from={t_toggle-lead}             to={t_toggle+0.5*period-lead}
.meas tran  sync2_1_q_toggle_clk2  integ  i(vclk_sync2_1)                        from={t_toggle+1*period-lead}    to={t_toggle+1.5*period-lead}
.meas tran  sync2_1_q_toggle_d1    integ  i(vd_sync2_1)                          from={t_toggle+1.5*period-lead}  to={t_toggle+2*period-lead}
.meas tran  sync2_1_fj             param='vdd*(sync2_1_q_toggle - sync2_1_i_leak*cycles*period + sync2_1_q_toggle_clk1 + sync2_1_q_toggle_clk2 + sync2_1_q_toggle_d1)/cycles*1e15'
.meas tran  sync2_1_clock_fj       param='max(sync2_1_clock0_fj, sync2_1_clock1_fj)'

* ----------------------------------------------------------------------------
* two sky130_fd_sc_hd__dfrtp_1 in series (ref_sync2_1), with its own sense sources
* ----------------------------------------------------------------------------
Vpwr_ref_sync2_1  vdd            pwr_ref_sync2_1  0
Vpb_ref_sync2_1   vdd            pb_ref_sync2_1   0
Vd_ref_sync2_1    d              d_ref_sync2_1    0
Vclk_ref_sync2_1  clk            clk_ref_sync2_1  0
Xref_sync2_1_1    clk_ref_sync2_1 d_ref_sync2_1 rst 0 0 pb_ref_sync2_1 pwr_ref_sync2_1 q1_ref_sync2_1  sky130_fd_sc_hd__dfrtp_1
Xref_sync2_1_2    clk_ref_sync2_1 q1_ref_sync2_1 rst 0 0 pb_ref_sync2_1 pwr_ref_sync2_1 q_ref_sync2_1  sky130_fd_sc_hd__dfrtp_1
Cref_sync2_1      q_ref_sync2_1  0                {load}

.meas tran  ref_sync2_1_i_leak         avg    par('i(vpwr_ref_sync2_1)+i(vpb_ref_sync2_1)')  from={t_quiet}                   to={t_still}
.meas tran  ref_sync2_1_q_clock0       integ  par('i(vpwr_ref_sync2_1)+i(vpb_ref_sync2_1)')  from={t_clock0-lead}             to={t_clock0+2*period-lead}
.meas tran  ref_sync2_1_q_clock0_clk1  integ  i(vclk_ref_sync2_1)                            from={t_clock0-lead}             to={t_clock0+0.5*period-lead}
.meas tran  ref_sync2_1_q_clock0_clk2  integ  i(vclk_ref_sync2_1)                            from={t_clock0+1*period-lead}    to={t_clock0+1.5*period-lead}
.meas tran  ref_sync2_1_clock0_fj      param='vdd*(ref_sync2_1_q_clock0 - ref_sync2_1_i_leak*cycles*period + ref_sync2_1_q_clock0_clk1 + ref_sync2_1_q_clock0_clk2)/cycles*1e15'
.meas tran  ref_sync2_1_q_clock1       integ  par('i(vpwr_ref_sync2_1)+i(vpb_ref_sync2_1)')  from={t_clock1-lead}             to={t_clock1+2*period-lead}
.meas tran  ref_sync2_1_q_clock1_clk1  integ  i(vclk_ref_sync2_1)                            from={t_clock1-lead}             to={t_clock1+0.5*period-lead}
.meas tran  ref_sync2_1_q_clock1_clk2  integ  i(vclk_ref_sync2_1)                            from={t_clock1+1*period-lead}    to={t_clock1+1.5*period-lead}
.meas tran  ref_sync2_1_clock1_fj      param='vdd*(ref_sync2_1_q_clock1 - ref_sync2_1_i_leak*cycles*period + ref_sync2_1_q_clock1_clk1 + ref_sync2_1_q_clock1_clk2)/cycles*1e15'
.meas tran  ref_sync2_1_q_toggle       integ  par('i(vpwr_ref_sync2_1)+i(vpb_ref_sync2_1)')  from={t_toggle-lead}             to={t_toggle+2*period-lead}
.meas tran  ref_sync2_1_q_toggle_clk1  integ  i(vclk_ref_sync2_1)                            from={t_toggle-lead}             to={t_toggle+0.5*period-lead}
.meas tran  ref_sync2_1_q_toggle_clk2  integ  i(vclk_ref_sync2_1)                            from={t_toggle+1*period-lead}    to={t_toggle+1.5*period-lead}
.meas tran  ref_sync2_1_q_toggle_d1    integ  i(vd_ref_sync2_1)                              from={t_toggle+1.5*period-lead}  to={t_toggle+2*period-lead}
.meas tran  ref_sync2_1_fj             param='vdd*(ref_sync2_1_q_toggle - ref_sync2_1_i_leak*cycles*period + ref_sync2_1_q_toggle_clk1 + ref_sync2_1_q_toggle_clk2 + ref_sync2_1_q_toggle_d1)/cycles*1e15'
.meas tran  ref_sync2_1_clock_fj       param='max(ref_sync2_1_clock0_fj, ref_sync2_1_clock1_fj)'

* ----------------------------------------------------------------------------
* sky130_ds_sc_7t__sync2_2 (sync2_2), with its own sense sources
* ----------------------------------------------------------------------------
Vpwr_sync2_2  vdd        pwr_sync2_2  0
Vpb_sync2_2   vdd        pb_sync2_2   0
Vd_sync2_2    d          d_sync2_2    0
Vclk_sync2_2  clk        clk_sync2_2  0
Xsync2_2      clk_sync2_2 d_sync2_2 rst q_sync2_2 0 0 pb_sync2_2 pwr_sync2_2  sky130_ds_sc_7t__sync2_2
Csync2_2      q_sync2_2  0            {load}

.meas tran  sync2_2_i_leak         avg    par('i(vpwr_sync2_2)+i(vpb_sync2_2)')  from={t_quiet}                   to={t_still}
.meas tran  sync2_2_q_clock0       integ  par('i(vpwr_sync2_2)+i(vpb_sync2_2)')  from={t_clock0-lead}             to={t_clock0+2*period-lead}
.meas tran  sync2_2_q_clock0_clk1  integ  i(vclk_sync2_2)                        from={t_clock0-lead}             to={t_clock0+0.5*period-lead}
.meas tran  sync2_2_q_clock0_clk2  integ  i(vclk_sync2_2)                        from={t_clock0+1*period-lead}    to={t_clock0+1.5*period-lead}
.meas tran  sync2_2_clock0_fj      param='vdd*(sync2_2_q_clock0 - sync2_2_i_leak*cycles*period + sync2_2_q_clock0_clk1 + sync2_2_q_clock0_clk2)/cycles*1e15'
.meas tran  sync2_2_q_clock1       integ  par('i(vpwr_sync2_2)+i(vpb_sync2_2)')  from={t_clock1-lead}             to={t_clock1+2*period-lead}
.meas tran  sync2_2_q_clock1_clk1  integ  i(vclk_sync2_2)                        from={t_clock1-lead}             to={t_clock1+0.5*period-lead}
.meas tran  sync2_2_q_clock1_clk2  integ  i(vclk_sync2_2)                        from={t_clock1+1*period-lead}    to={t_clock1+1.5*period-lead}
.meas tran  sync2_2_clock1_fj      param='vdd*(sync2_2_q_clock1 - sync2_2_i_leak*cycles*period + sync2_2_q_clock1_clk1 + sync2_2_q_clock1_clk2)/cycles*1e15'
.meas tran  sync2_2_q_toggle       integ  par('i(vpwr_sync2_2)+i(vpb_sync2_2)')  from={t_toggle-lead}             to={t_toggle+2*period-lead}
.meas tran  sync2_2_q_toggle_clk1  integ  i(vclk_sync2_2)                        from={t_toggle-lead}             to={t_toggle+0.5*period-lead}
.meas tran  sync2_2_q_toggle_clk2  integ  i(vclk_sync2_2)                        from={t_toggle+1*period-lead}    to={t_toggle+1.5*period-lead}
.meas tran  sync2_2_q_toggle_d1    integ  i(vd_sync2_2)                          from={t_toggle+1.5*period-lead}  to={t_toggle+2*period-lead}
.meas tran  sync2_2_fj             param='vdd*(sync2_2_q_toggle - sync2_2_i_leak*cycles*period + sync2_2_q_toggle_clk1 + sync2_2_q_toggle_clk2 + sync2_2_q_toggle_d1)/cycles*1e15'
.meas tran  sync2_2_clock_fj       param='max(sync2_2_clock0_fj, sync2_2_clock1_fj)'

* ----------------------------------------------------------------------------
* two sky130_fd_sc_hd__dfrtp_2 in series (ref_sync2_2), with its own sense sources
* ----------------------------------------------------------------------------
Vpwr_ref_sync2_2  vdd            pwr_ref_sync2_2  0
Vpb_ref_sync2_2   vdd            pb_ref_sync2_2   0
Vd_ref_sync2_2    d              d_ref_sync2_2    0
Vclk_ref_sync2_2  clk            clk_ref_sync2_2  0
Xref_sync2_2_1    clk_ref_sync2_2 d_ref_sync2_2 rst 0 0 pb_ref_sync2_2 pwr_ref_sync2_2 q1_ref_sync2_2  sky130_fd_sc_hd__dfrtp_2
Xref_sync2_2_2    clk_ref_sync2_2 q1_ref_sync2_2 rst 0 0 pb_ref_sync2_2 pwr_ref_sync2_2 q_ref_sync2_2  sky130_fd_sc_hd__dfrtp_2
Cref_sync2_2      q_ref_sync2_2  0                {load}

.meas tran  ref_sync2_2_i_leak         avg    par('i(vpwr_ref_sync2_2)+i(vpb_ref_sync2_2)')  from={t_quiet}                   to={t_still}
.meas tran  ref_sync2_2_q_clock0       integ  par('i(vpwr_ref_sync2_2)+i(vpb_ref_sync2_2)')  from={t_clock0-lead}             to={t_clock0+2*period-lead}
.meas tran  ref_sync2_2_q_clock0_clk1  integ  i(vclk_ref_sync2_2)                            from={t_clock0-lead}             to={t_clock0+0.5*period-lead}
.meas tran  ref_sync2_2_q_clock0_clk2  integ  i(vclk_ref_sync2_2)                            from={t_clock0+1*period-lead}    to={t_clock0+1.5*period-lead}
.meas tran  ref_sync2_2_clock0_fj      param='vdd*(ref_sync2_2_q_clock0 - ref_sync2_2_i_leak*cycles*period + ref_sync2_2_q_clock0_clk1 + ref_sync2_2_q_clock0_clk2)/cycles*1e15'
.meas tran  ref_sync2_2_q_clock1       integ  par('i(vpwr_ref_sync2_2)+i(vpb_ref_sync2_2)')  from={t_clock1-lead}             to={t_clock1+2*period-lead}
.meas tran  ref_sync2_2_q_clock1_clk1  integ  i(vclk_ref_sync2_2)                            from={t_clock1-lead}             to={t_clock1+0.5*period-lead}
.meas tran  ref_sync2_2_q_clock1_clk2  integ  i(vclk_ref_sync2_2)                            from={t_clock1+1*period-lead}    to={t_clock1+1.5*period-lead}
.meas tran  ref_sync2_2_clock1_fj      param='vdd*(ref_sync2_2_q_clock1 - ref_sync2_2_i_leak*cycles*period + ref_sync2_2_q_clock1_clk1 + ref_sync2_2_q_clock1_clk2)/cycles*1e15'
.meas tran  ref_sync2_2_q_toggle       integ  par('i(vpwr_ref_sync2_2)+i(vpb_ref_sync2_2)')  from={t_toggle-lead}             to={t_toggle+2*period-lead}
.meas tran  ref_sync2_2_q_toggle_clk1  integ  i(vclk_ref_sync2_2)                            from={t_toggle-lead}             to={t_toggle+0.5*period-lead}
.meas tran  ref_sync2_2_q_toggle_clk2  integ  i(vclk_ref_sync2_2)                            from={t_toggle+1*period-lead}    to={t_toggle+1.5*period-lead}
.meas tran  ref_sync2_2_q_toggle_d1    integ  i(vd_ref_sync2_2)                              from={t_toggle+1.5*period-lead}  to={t_toggle+2*period-lead}
.meas tran  ref_sync2_2_fj             param='vdd*(ref_sync2_2_q_toggle - ref_sync2_2_i_leak*cycles*period + ref_sync2_2_q_toggle_clk1 + ref_sync2_2_q_toggle_clk2 + ref_sync2_2_q_toggle_d1)/cycles*1e15'
.meas tran  ref_sync2_2_clock_fj       param='max(ref_sync2_2_clock0_fj, ref_sync2_2_clock1_fj)'

* ----------------------------------------------------------------------------
* sky130_ds_sc_7t__sync2_4 (sync2_4), with its own sense sources
* ----------------------------------------------------------------------------
Vpwr_sync2_4  vdd        pwr_sync2_4  0
Vpb_sync2_4   vdd        pb_sync2_4   0
Vd_sync2_4    d          d_sync2_4    0
Vclk_sync2_4  clk        clk_sync2_4  0
Xsync2_4      clk_sync2_4 d_sync2_4 rst q_sync2_4 0 0 pb_sync2_4 pwr_sync2_4  sky130_ds_sc_7t__sync2_4
Csync2_4      q_sync2_4  0            {load}

.meas tran  sync2_4_i_leak         avg    par('i(vpwr_sync2_4)+i(vpb_sync2_4)')  from={t_quiet}                   to={t_still}
.meas tran  sync2_4_q_clock0       integ  par('i(vpwr_sync2_4)+i(vpb_sync2_4)')  from={t_clock0-lead}             to={t_clock0+2*period-lead}
.meas tran  sync2_4_q_clock0_clk1  integ  i(vclk_sync2_4)                        from={t_clock0-lead}             to={t_clock0+0.5*period-lead}
.meas tran  sync2_4_q_clock0_clk2  integ  i(vclk_sync2_4)                        from={t_clock0+1*period-lead}    to={t_clock0+1.5*period-lead}
.meas tran  sync2_4_clock0_fj      param='vdd*(sync2_4_q_clock0 - sync2_4_i_leak*cycles*period + sync2_4_q_clock0_clk1 + sync2_4_q_clock0_clk2)/cycles*1e15'
.meas tran  sync2_4_q_clock1       integ  par('i(vpwr_sync2_4)+i(vpb_sync2_4)')  from={t_clock1-lead}             to={t_clock1+2*period-lead}
.meas tran  sync2_4_q_clock1_clk1  integ  i(vclk_sync2_4)                        from={t_clock1-lead}             to={t_clock1+0.5*period-lead}
.meas tran  sync2_4_q_clock1_clk2  integ  i(vclk_sync2_4)                        from={t_clock1+1*period-lead}    to={t_clock1+1.5*period-lead}
.meas tran  sync2_4_clock1_fj      param='vdd*(sync2_4_q_clock1 - sync2_4_i_leak*cycles*period + sync2_4_q_clock1_clk1 + sync2_4_q_clock1_clk2)/cycles*1e15'
.meas tran  sync2_4_q_toggle       integ  par('i(vpwr_sync2_4)+i(vpb_sync2_4)')  from={t_toggle-lead}             to={t_toggle+2*period-lead}
.meas tran  sync2_4_q_toggle_clk1  integ  i(vclk_sync2_4)                        from={t_toggle-lead}             to={t_toggle+0.5*period-lead}
.meas tran  sync2_4_q_toggle_clk2  integ  i(vclk_sync2_4)                        from={t_toggle+1*period-lead}    to={t_toggle+1.5*period-lead}
.meas tran  sync2_4_q_toggle_d1    integ  i(vd_sync2_4)                          from={t_toggle+1.5*period-lead}  to={t_toggle+2*period-lead}
.meas tran  sync2_4_fj             param='vdd*(sync2_4_q_toggle - sync2_4_i_leak*cycles*period + sync2_4_q_toggle_clk1 + sync2_4_q_toggle_clk2 + sync2_4_q_toggle_d1)/cycles*1e15'
.meas tran  sync2_4_clock_fj       param='max(sync2_4_clock0_fj, sync2_4_clock1_fj)'

* ----------------------------------------------------------------------------
* two sky130_fd_sc_hd__dfrtp_4 in series (ref_sync2_4), with its own sense sources
* ----------------------------------------------------------------------------
Vpwr_ref_sync2_4  vdd            pwr_ref_sync2_4  0
Vpb_ref_sync2_4   vdd            pb_ref_sync2_4   0
Vd_ref_sync2_4    d              d_ref_sync2_4    0
Vclk_ref_sync2_4  clk            clk_ref_sync2_4  0
Xref_sync2_4_1    clk_ref_sync2_4 d_ref_sync2_4 rst 0 0 pb_ref_sync2_4 pwr_ref_sync2_4 q1_ref_sync2_4  sky130_fd_sc_hd__dfrtp_4
Xref_sync2_4_2    clk_ref_sync2_4 q1_ref_sync2_4 rst 0 0 pb_ref_sync2_4 pwr_ref_sync2_4 q_ref_sync2_4  sky130_fd_sc_hd__dfrtp_4
Cref_sync2_4      q_ref_sync2_4  0                {load}

.meas tran  ref_sync2_4_i_leak         avg    par('i(vpwr_ref_sync2_4)+i(vpb_ref_sync2_4)')  from={t_quiet}                   to={t_still}
.meas tran  ref_sync2_4_q_clock0       integ  par('i(vpwr_ref_sync2_4)+i(vpb_ref_sync2_4)')  from={t_clock0-lead}             to={t_clock0+2*period-lead}
.meas tran  ref_sync2_4_q_clock0_clk1  integ  i(vclk_ref_sync2_4)                            from={t_clock0-lead}             to={t_clock0+0.5*period-lead}
.meas tran  ref_sync2_4_q_clock0_clk2  integ  i(vclk_ref_sync2_4)                            from={t_clock0+1*period-lead}    to={t_clock0+1.5*period-lead}
.meas tran  ref_sync2_4_clock0_fj      param='vdd*(ref_sync2_4_q_clock0 - ref_sync2_4_i_leak*cycles*period + ref_sync2_4_q_clock0_clk1 + ref_sync2_4_q_clock0_clk2)/cycles*1e15'
.meas tran  ref_sync2_4_q_clock1       integ  par('i(vpwr_ref_sync2_4)+i(vpb_ref_sync2_4)')  from={t_clock1-lead}             to={t_clock1+2*period-lead}
.meas tran  ref_sync2_4_q_clock1_clk1  integ  i(vclk_ref_sync2_4)                            from={t_clock1-lead}             to={t_clock1+0.5*period-lead}
.meas tran  ref_sync2_4_q_clock1_clk2  integ  i(vclk_ref_sync2_4)                            from={t_clock1+1*period-lead}    to={t_clock1+1.5*period-lead}
.meas tran  ref_sync2_4_clock1_fj      param='vdd*(ref_sync2_4_q_clock1 - ref_sync2_4_i_leak*cycles*period + ref_sync2_4_q_clock1_clk1 + ref_sync2_4_q_clock1_clk2)/cycles*1e15'
.meas tran  ref_sync2_4_q_toggle       integ  par('i(vpwr_ref_sync2_4)+i(vpb_ref_sync2_4)')  from={t_toggle-lead}             to={t_toggle+2*period-lead}
.meas tran  ref_sync2_4_q_toggle_clk1  integ  i(vclk_ref_sync2_4)                            from={t_toggle-lead}             to={t_toggle+0.5*period-lead}
.meas tran  ref_sync2_4_q_toggle_clk2  integ  i(vclk_ref_sync2_4)                            from={t_toggle+1*period-lead}    to={t_toggle+1.5*period-lead}
.meas tran  ref_sync2_4_q_toggle_d1    integ  i(vd_ref_sync2_4)                              from={t_toggle+1.5*period-lead}  to={t_toggle+2*period-lead}
.meas tran  ref_sync2_4_fj             param='vdd*(ref_sync2_4_q_toggle - ref_sync2_4_i_leak*cycles*period + ref_sync2_4_q_toggle_clk1 + ref_sync2_4_q_toggle_clk2 + ref_sync2_4_q_toggle_d1)/cycles*1e15'
.meas tran  ref_sync2_4_clock_fj       param='max(ref_sync2_4_clock0_fj, ref_sync2_4_clock1_fj)'

* ----------------------------------------------------------------------------
* Ratios to the kit, with D toggling and with D held
* ----------------------------------------------------------------------------
.meas tran  sync2_1_ratio        param='sync2_1_fj/ref_sync2_1_fj'
.meas tran  sync2_1_clock_ratio  param='sync2_1_clock_fj/ref_sync2_1_clock_fj'
.meas tran  sync2_2_ratio        param='sync2_2_fj/ref_sync2_2_fj'
.meas tran  sync2_2_clock_ratio  param='sync2_2_clock_fj/ref_sync2_2_clock_fj'
.meas tran  sync2_4_ratio        param='sync2_4_fj/ref_sync2_4_fj'
.meas tran  sync2_4_clock_ratio  param='sync2_4_clock_fj/ref_sync2_4_clock_fj'

.end
