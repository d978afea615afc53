sky130_ds_sc_7t energy bench
* ============================================================================
* energy.sp: switching energy and delay against sky130_fd_sc_hd
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* loads
.param load      = 5f
.param unit_load = 5f

* input edges and the energy window
* Leakage is taken before t_quiet with every input low and removed over the
* window. Input charge is counted from lead before each rising edge to lead
* before the next input edge, because a window opening on the edge itself lost
* 1 % of the charge into a known 50 fF capacitor.
.param ramp      = 50p
.param lead      = 0.5n
.param t_quiet   = 1n
.param t_a_rise  = 2n
.param t_b_rise  = 4n
.param t_a_fall  = 6n
.param t_b_fall  = 8n
.param t_end     = 11n

* supply and inputs
Vdd  vdd  0  {vdd}
Va   a    0  pwl(0 0 {t_a_rise} 0 {t_a_rise+ramp} {vdd} {t_a_fall} {vdd} {t_a_fall+ramp} 0)
Vb   b    0  pwl(0 0 {t_b_rise} 0 {t_b_rise+ramp} {vdd} {t_b_fall} {vdd} {t_b_fall+ramp} 0)

.tran 1p {t_end} 0 5p

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------
* energy, each with its own sense sources
Vp_inv_1      vdd          p_inv_1      0
Va_inv_1      a            a_inv_1      0
Xinv_1        a_inv_1 y_inv_1 0 0 p_inv_1 p_inv_1  sky130_ds_sc_7t__inv_1
Cinv_1        y_inv_1      0            {load}

Vp_ref_inv_1  vdd          p_ref_inv_1  0
Va_ref_inv_1  a            a_ref_inv_1  0
Xref_inv_1    a_ref_inv_1 0 0 p_ref_inv_1 p_ref_inv_1 y_ref_inv_1  sky130_fd_sc_hd__inv_1
Cref_inv_1    y_ref_inv_1  0            {load}

Vp_inv_2      vdd          p_inv_2      0
Va_inv_2      a            a_inv_2      0
Xinv_2        a_inv_2 y_inv_2 0 0 p_inv_2 p_inv_2  sky130_ds_sc_7t__inv_2
Cinv_2        y_inv_2      0            {load}

Vp_ref_inv_2  vdd          p_ref_inv_2  0
Va_ref_inv_2  a            a_ref_inv_2  0
Xref_inv_2    a_ref_inv_2 0 0 p_ref_inv_2 p_ref_inv_2 y_ref_inv_2  sky130_fd_sc_hd__inv_2
Cref_inv_2    y_ref_inv_2  0            {load}

Vp_inv_4      vdd          p_inv_4      0
Va_inv_4      a            a_inv_4      0
Xinv_4        a_inv_4 y_inv_4 0 0 p_inv_4 p_inv_4  sky130_ds_sc_7t__inv_4
Cinv_4        y_inv_4      0            {load}

Vp_ref_inv_4  vdd          p_ref_inv_4  0
Va_ref_inv_4  a            a_ref_inv_4  0
Xref_inv_4    a_ref_inv_4 0 0 p_ref_inv_4 p_ref_inv_4 y_ref_inv_4  sky130_fd_sc_hd__inv_4
Cref_inv_4    y_ref_inv_4  0            {load}

* delay, at 5 fF per unit of drive
Xdelay_inv_1      a dy_inv_1 0 0 vdd vdd      sky130_ds_sc_7t__inv_1
Xdelay_ref_inv_1  a 0 0 vdd vdd dy_ref_inv_1  sky130_fd_sc_hd__inv_1
Xdelay_inv_2      a dy_inv_2 0 0 vdd vdd      sky130_ds_sc_7t__inv_2
Xdelay_ref_inv_2  a 0 0 vdd vdd dy_ref_inv_2  sky130_fd_sc_hd__inv_2
Xdelay_inv_4      a dy_inv_4 0 0 vdd vdd      sky130_ds_sc_7t__inv_4
Xdelay_ref_inv_4  a 0 0 vdd vdd dy_ref_inv_4  sky130_fd_sc_hd__inv_4

Cdelay_inv_1      dy_inv_1      0  {unit_load}
Cdelay_ref_inv_1  dy_ref_inv_1  0  {unit_load}
Cdelay_inv_2      dy_inv_2      0  {2*unit_load}
Cdelay_ref_inv_2  dy_ref_inv_2  0  {2*unit_load}
Cdelay_inv_4      dy_inv_4      0  {4*unit_load}
Cdelay_ref_inv_4  dy_ref_inv_4  0  {4*unit_load}

* energy
.meas tran  inv_1_q_vpwr      integ  i(vp_inv_1)      from={t_quiet}        to={t_end}
.meas tran  inv_1_i_leak      avg    i(vp_inv_1)      from=0                to={t_quiet}
.meas tran  inv_1_q_a         integ  i(va_inv_1)      from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  inv_1_fj          param='vdd*(inv_1_q_vpwr - inv_1_i_leak*(t_end-t_quiet) + inv_1_q_a)*1e15'
.meas tran  ref_inv_1_q_vpwr  integ  i(vp_ref_inv_1)  from={t_quiet}        to={t_end}
.meas tran  ref_inv_1_i_leak  avg    i(vp_ref_inv_1)  from=0                to={t_quiet}
.meas tran  ref_inv_1_q_a     integ  i(va_ref_inv_1)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_inv_1_fj      param='vdd*(ref_inv_1_q_vpwr - ref_inv_1_i_leak*(t_end-t_quiet) + ref_inv_1_q_a)*1e15'
.meas tran  inv_2_q_vpwr      integ  i(vp_inv_2)      from={t_quiet}        to={t_end}
.meas tran  inv_2_i_leak      avg    i(vp_inv_2)      from=0                to={t_quiet}
.meas tran  inv_2_q_a         integ  i(va_inv_2)      from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  inv_2_fj          param='vdd*(inv_2_q_vpwr - inv_2_i_leak*(t_end-t_quiet) + inv_2_q_a)*1e15'
.meas tran  ref_inv_2_q_vpwr  integ  i(vp_ref_inv_2)  from={t_quiet}        to={t_end}
.meas tran  ref_inv_2_i_leak  avg    i(vp_ref_inv_2)  from=0                to={t_quiet}
.meas tran  ref_inv_2_q_a     integ  i(va_ref_inv_2)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_inv_2_fj      param='vdd*(ref_inv_2_q_vpwr - ref_inv_2_i_leak*(t_end-t_quiet) + ref_inv_2_q_a)*1e15'
.meas tran  inv_4_q_vpwr      integ  i(vp_inv_4)      from={t_quiet}        to={t_end}
.meas tran  inv_4_i_leak      avg    i(vp_inv_4)      from=0                to={t_quiet}
.meas tran  inv_4_q_a         integ  i(va_inv_4)      from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  inv_4_fj          param='vdd*(inv_4_q_vpwr - inv_4_i_leak*(t_end-t_quiet) + inv_4_q_a)*1e15'
.meas tran  ref_inv_4_q_vpwr  integ  i(vp_ref_inv_4)  from={t_quiet}        to={t_end}
.meas tran  ref_inv_4_i_leak  avg    i(vp_ref_inv_4)  from=0                to={t_quiet}
.meas tran  ref_inv_4_q_a     integ  i(va_ref_inv_4)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_inv_4_fj      param='vdd*(ref_inv_4_q_vpwr - ref_inv_4_i_leak*(t_end-t_quiet) + ref_inv_4_q_a)*1e15'

* delay, from the input edge that switches the output
.meas tran  inv_1_rise      trig v(a) val='vdd/2' fall=1  targ v(dy_inv_1) val='vdd/2' rise=1
.meas tran  inv_1_fall      trig v(a) val='vdd/2' rise=1  targ v(dy_inv_1) val='vdd/2' fall=1
.meas tran  ref_inv_1_rise  trig v(a) val='vdd/2' fall=1  targ v(dy_ref_inv_1) val='vdd/2' rise=1
.meas tran  ref_inv_1_fall  trig v(a) val='vdd/2' rise=1  targ v(dy_ref_inv_1) val='vdd/2' fall=1
.meas tran  inv_2_rise      trig v(a) val='vdd/2' fall=1  targ v(dy_inv_2) val='vdd/2' rise=1
.meas tran  inv_2_fall      trig v(a) val='vdd/2' rise=1  targ v(dy_inv_2) val='vdd/2' fall=1
.meas tran  ref_inv_2_rise  trig v(a) val='vdd/2' fall=1  targ v(dy_ref_inv_2) val='vdd/2' rise=1
.meas tran  ref_inv_2_fall  trig v(a) val='vdd/2' rise=1  targ v(dy_ref_inv_2) val='vdd/2' fall=1
.meas tran  inv_4_rise      trig v(a) val='vdd/2' fall=1  targ v(dy_inv_4) val='vdd/2' rise=1
.meas tran  inv_4_fall      trig v(a) val='vdd/2' rise=1  targ v(dy_inv_4) val='vdd/2' fall=1
.meas tran  ref_inv_4_rise  trig v(a) val='vdd/2' fall=1  targ v(dy_ref_inv_4) val='vdd/2' rise=1
.meas tran  ref_inv_4_fall  trig v(a) val='vdd/2' rise=1  targ v(dy_ref_inv_4) val='vdd/2' fall=1
.meas tran  inv_1_rise_ps      param='inv_1_rise*1e12'
.meas tran  inv_1_fall_ps      param='inv_1_fall*1e12'
.meas tran  ref_inv_1_rise_ps  param='ref_inv_1_rise*1e12'
.meas tran  ref_inv_1_fall_ps  param='ref_inv_1_fall*1e12'
.meas tran  inv_2_rise_ps      param='inv_2_rise*1e12'
.meas tran  inv_2_fall_ps      param='inv_2_fall*1e12'
.meas tran  ref_inv_2_rise_ps  param='ref_inv_2_rise*1e12'
.meas tran  ref_inv_2_fall_ps  param='ref_inv_2_fall*1e12'
.meas tran  inv_4_rise_ps      param='inv_4_rise*1e12'
.meas tran  inv_4_fall_ps      param='inv_4_fall*1e12'
.meas tran  ref_inv_4_rise_ps  param='ref_inv_4_rise*1e12'
.meas tran  ref_inv_4_fall_ps  param='ref_inv_4_fall*1e12'

* ratios to the kit
.meas tran  inv_1_ratio        param='inv_1_fj/ref_inv_1_fj'
.meas tran  inv_1_delay_ratio  param='max(inv_1_rise/ref_inv_1_rise, inv_1_fall/ref_inv_1_fall)'
.meas tran  inv_2_ratio        param='inv_2_fj/ref_inv_2_fj'
.meas tran  inv_2_delay_ratio  param='max(inv_2_rise/ref_inv_2_rise, inv_2_fall/ref_inv_2_fall)'
.meas tran  inv_4_ratio        param='inv_4_fj/ref_inv_4_fj'
.meas tran  inv_4_delay_ratio  param='max(inv_4_rise/ref_inv_4_rise, inv_4_fall/ref_inv_4_fall)'

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* energy, each with its own sense sources
Vp_buf_1      vdd          p_buf_1      0
Va_buf_1      a            a_buf_1      0
Xbuf_1        a_buf_1 x_buf_1 0 0 p_buf_1 p_buf_1  sky130_ds_sc_7t__buf_1
Cbuf_1        x_buf_1      0            {load}

Vp_ref_buf_1  vdd          p_ref_buf_1  0
Va_ref_buf_1  a            a_ref_buf_1  0
Xref_buf_1    a_ref_buf_1 0 0 p_ref_buf_1 p_ref_buf_1 x_ref_buf_1  sky130_fd_sc_hd__buf_1
Cref_buf_1    x_ref_buf_1  0            {load}

Vp_buf_2      vdd          p_buf_2      0
Va_buf_2      a            a_buf_2      0
Xbuf_2        a_buf_2 x_buf_2 0 0 p_buf_2 p_buf_2  sky130_ds_sc_7t__buf_2
Cbuf_2        x_buf_2      0            {load}

Vp_ref_buf_2  vdd          p_ref_buf_2  0
Va_ref_buf_2  a            a_ref_buf_2  0
Xref_buf_2    a_ref_buf_2 0 0 p_ref_buf_2 p_ref_buf_2 x_ref_buf_2  sky130_fd_sc_hd__buf_2
Cref_buf_2    x_ref_buf_2  0            {load}

Vp_buf_4      vdd          p_buf_4      0
Va_buf_4      a            a_buf_4      0
Xbuf_4        a_buf_4 x_buf_4 0 0 p_buf_4 p_buf_4  sky130_ds_sc_7t__buf_4
Cbuf_4        x_buf_4      0            {load}

Vp_ref_buf_4  vdd          p_ref_buf_4  0
Va_ref_buf_4  a            a_ref_buf_4  0
Xref_buf_4    a_ref_buf_4 0 0 p_ref_buf_4 p_ref_buf_4 x_ref_buf_4  sky130_fd_sc_hd__buf_4
Cref_buf_4    x_ref_buf_4  0            {load}

* delay, at 5 fF per unit of drive
Xdelay_buf_1      a dx_buf_1 0 0 vdd vdd      sky130_ds_sc_7t__buf_1
Xdelay_ref_buf_1  a 0 0 vdd vdd dx_ref_buf_1  sky130_fd_sc_hd__buf_1
Xdelay_buf_2      a dx_buf_2 0 0 vdd vdd      sky130_ds_sc_7t__buf_2
Xdelay_ref_buf_2  a 0 0 vdd vdd dx_ref_buf_2  sky130_fd_sc_hd__buf_2
Xdelay_buf_4      a dx_buf_4 0 0 vdd vdd      sky130_ds_sc_7t__buf_4
Xdelay_ref_buf_4  a 0 0 vdd vdd dx_ref_buf_4  sky130_fd_sc_hd__buf_4

Cdelay_buf_1      dx_buf_1      0  {unit_load}
Cdelay_ref_buf_1  dx_ref_buf_1  0  {unit_load}
Cdelay_buf_2      dx_buf_2      0  {2*unit_load}
Cdelay_ref_buf_2  dx_ref_buf_2  0  {2*unit_load}
Cdelay_buf_4      dx_buf_4      0  {4*unit_load}
Cdelay_ref_buf_4  dx_ref_buf_4  0  {4*unit_load}

* energy
.meas tran  buf_1_q_vpwr  integ  i(vp_buf_1)  from={t_quiet}        to={t_end}
.meas tran  buf_1_i_leak  avg    i(vp_buf_1)  from=0                to={t_quiet}
.meas tran  buf_1_q_a     integ  i(va_buf_1)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  buf_1_fj      param='vdd*(buf_1_q_vpwr - buf_1_i_leak*(t_end-t_quiet) + buf_1_q_a)*1e15'
.meas tran  ref_buf_1_q_vpwr  integ  i(vp_ref_buf_1)  from={t_quiet}        to={t_end}
.meas tran  ref_buf_1_i_leak  avg    i(vp_ref_buf_1)  from=0                to={t_quiet}
.meas tran  ref_buf_1_q_a     integ  i(va_ref_buf_1)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_buf_1_fj      param='vdd*(ref_buf_1_q_vpwr - ref_buf_1_i_leak*(t_end-t_quiet) + ref_buf_1_q_a)*1e15'
.meas tran  buf_2_q_vpwr  integ  i(vp_buf_2)  from={t_quiet}        to={t_end}
.meas tran  buf_2_i_leak  avg    i(vp_buf_2)  from=0                to={t_quiet}
.meas tran  buf_2_q_a     integ  i(va_buf_2)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  buf_2_fj      param='vdd*(buf_2_q_vpwr - buf_2_i_leak*(t_end-t_quiet) + buf_2_q_a)*1e15'
.meas tran  ref_buf_2_q_vpwr  integ  i(vp_ref_buf_2)  from={t_quiet}        to={t_end}
.meas tran  ref_buf_2_i_leak  avg    i(vp_ref_buf_2)  from=0                to={t_quiet}
.meas tran  ref_buf_2_q_a     integ  i(va_ref_buf_2)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_buf_2_fj      param='vdd*(ref_buf_2_q_vpwr - ref_buf_2_i_leak*(t_end-t_quiet) + ref_buf_2_q_a)*1e15'
.meas tran  buf_4_q_vpwr  integ  i(vp_buf_4)  from={t_quiet}        to={t_end}
.meas tran  buf_4_i_leak  avg    i(vp_buf_4)  from=0                to={t_quiet}
.meas tran  buf_4_q_a     integ  i(va_buf_4)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  buf_4_fj      param='vdd*(buf_4_q_vpwr - buf_4_i_leak*(t_end-t_quiet) + buf_4_q_a)*1e15'
.meas tran  ref_buf_4_q_vpwr  integ  i(vp_ref_buf_4)  from={t_quiet}        to={t_end}
.meas tran  ref_buf_4_i_leak  avg    i(vp_ref_buf_4)  from=0                to={t_quiet}
.meas tran  ref_buf_4_q_a     integ  i(va_ref_buf_4)  from={t_a_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_buf_4_fj      param='vdd*(ref_buf_4_q_vpwr - ref_buf_4_i_leak*(t_end-t_quiet) + ref_buf_4_q_a)*1e15'

* delay, from the input edge that switches the output
.meas tran  buf_1_rise  trig v(a) val='vdd/2' rise=1  targ v(dx_buf_1) val='vdd/2' rise=1
.meas tran  buf_1_fall  trig v(a) val='vdd/2' fall=1  targ v(dx_buf_1) val='vdd/2' fall=1
.meas tran  ref_buf_1_rise  trig v(a) val='vdd/2' rise=1  targ v(dx_ref_buf_1) val='vdd/2' rise=1
.meas tran  ref_buf_1_fall  trig v(a) val='vdd/2' fall=1  targ v(dx_ref_buf_1) val='vdd/2' fall=1
.meas tran  buf_2_rise  trig v(a) val='vdd/2' rise=1  targ v(dx_buf_2) val='vdd/2' rise=1
.meas tran  buf_2_fall  trig v(a) val='vdd/2' fall=1  targ v(dx_buf_2) val='vdd/2' fall=1
.meas tran  ref_buf_2_rise  trig v(a) val='vdd/2' rise=1  targ v(dx_ref_buf_2) val='vdd/2' rise=1
.meas tran  ref_buf_2_fall  trig v(a) val='vdd/2' fall=1  targ v(dx_ref_buf_2) val='vdd/2' fall=1
.meas tran  buf_4_rise  trig v(a) val='vdd/2' rise=1  targ v(dx_buf_4) val='vdd/2' rise=1
.meas tran  buf_4_fall  trig v(a) val='vdd/2' fall=1  targ v(dx_buf_4) val='vdd/2' fall=1
.meas tran  ref_buf_4_rise  trig v(a) val='vdd/2' rise=1  targ v(dx_ref_buf_4) val='vdd/2' rise=1
.meas tran  ref_buf_4_fall  trig v(a) val='vdd/2' fall=1  targ v(dx_ref_buf_4) val='vdd/2' fall=1
.meas tran  buf_1_rise_ps  param='buf_1_rise*1e12'
.meas tran  buf_1_fall_ps  param='buf_1_fall*1e12'
.meas tran  ref_buf_1_rise_ps  param='ref_buf_1_rise*1e12'
.meas tran  ref_buf_1_fall_ps  param='ref_buf_1_fall*1e12'
.meas tran  buf_2_rise_ps  param='buf_2_rise*1e12'
.meas tran  buf_2_fall_ps  param='buf_2_fall*1e12'
.meas tran  ref_buf_2_rise_ps  param='ref_buf_2_rise*1e12'
.meas tran  ref_buf_2_fall_ps  param='ref_buf_2_fall*1e12'
.meas tran  buf_4_rise_ps  param='buf_4_rise*1e12'
.meas tran  buf_4_fall_ps  param='buf_4_fall*1e12'
.meas tran  ref_buf_4_rise_ps  param='ref_buf_4_rise*1e12'
.meas tran  ref_buf_4_fall_ps  param='ref_buf_4_fall*1e12'

* ratios to the kit
.meas tran  buf_1_ratio        param='buf_1_fj/ref_buf_1_fj'
.meas tran  buf_1_delay_ratio  param='max(buf_1_rise/ref_buf_1_rise, buf_1_fall/ref_buf_1_fall)'
.meas tran  buf_2_ratio        param='buf_2_fj/ref_buf_2_fj'
.meas tran  buf_2_delay_ratio  param='max(buf_2_rise/ref_buf_2_rise, buf_2_fall/ref_buf_2_fall)'
.meas tran  buf_4_ratio        param='buf_4_fj/ref_buf_4_fj'
.meas tran  buf_4_delay_ratio  param='max(buf_4_rise/ref_buf_4_rise, buf_4_fall/ref_buf_4_fall)'

* ----------------------------------------------------------------------------
* C-elements, against maj3 with X fed back to C
* ----------------------------------------------------------------------------
* energy, each with its own sense sources
Vp_c2_1      vdd         p_c2_1      0
Va_c2_1      a           a_c2_1      0
Vb_c2_1      b           b_c2_1      0
Xc2_1        a_c2_1 b_c2_1 q_c2_1 0 0 p_c2_1 p_c2_1  sky130_ds_sc_7t__c2_1
Cc2_1        q_c2_1      0           {load}

Vp_ref_c2_1  vdd         p_ref_c2_1  0
Va_ref_c2_1  a           a_ref_c2_1  0
Vb_ref_c2_1  b           b_ref_c2_1  0
Xref_c2_1    a_ref_c2_1 b_ref_c2_1 q_ref_c2_1 0 0 p_ref_c2_1 p_ref_c2_1 q_ref_c2_1  sky130_fd_sc_hd__maj3_1
Cref_c2_1    q_ref_c2_1  0           {load}

Vp_c2_2      vdd         p_c2_2      0
Va_c2_2      a           a_c2_2      0
Vb_c2_2      b           b_c2_2      0
Xc2_2        a_c2_2 b_c2_2 q_c2_2 0 0 p_c2_2 p_c2_2  sky130_ds_sc_7t__c2_2
Cc2_2        q_c2_2      0           {load}

Vp_ref_c2_2  vdd         p_ref_c2_2  0
Va_ref_c2_2  a           a_ref_c2_2  0
Vb_ref_c2_2  b           b_ref_c2_2  0
Xref_c2_2    a_ref_c2_2 b_ref_c2_2 q_ref_c2_2 0 0 p_ref_c2_2 p_ref_c2_2 q_ref_c2_2  sky130_fd_sc_hd__maj3_2
Cref_c2_2    q_ref_c2_2  0           {load}

Vp_c2_4      vdd         p_c2_4      0
Va_c2_4      a           a_c2_4      0
Vb_c2_4      b           b_c2_4      0
Xc2_4        a_c2_4 b_c2_4 q_c2_4 0 0 p_c2_4 p_c2_4  sky130_ds_sc_7t__c2_4
Cc2_4        q_c2_4      0           {load}

Vp_ref_c2_4  vdd         p_ref_c2_4  0
Va_ref_c2_4  a           a_ref_c2_4  0
Vb_ref_c2_4  b           b_ref_c2_4  0
Xref_c2_4    a_ref_c2_4 b_ref_c2_4 q_ref_c2_4 0 0 p_ref_c2_4 p_ref_c2_4 q_ref_c2_4  sky130_fd_sc_hd__maj3_4
Cref_c2_4    q_ref_c2_4  0           {load}

* delay, at 5 fF per unit of drive
Xdelay_c2_1      a b dq_c2_1 0 0 vdd vdd                  sky130_ds_sc_7t__c2_1
Xdelay_ref_c2_1  a b dq_ref_c2_1 0 0 vdd vdd dq_ref_c2_1  sky130_fd_sc_hd__maj3_1
Xdelay_c2_2      a b dq_c2_2 0 0 vdd vdd                  sky130_ds_sc_7t__c2_2
Xdelay_ref_c2_2  a b dq_ref_c2_2 0 0 vdd vdd dq_ref_c2_2  sky130_fd_sc_hd__maj3_2
Xdelay_c2_4      a b dq_c2_4 0 0 vdd vdd                  sky130_ds_sc_7t__c2_4
Xdelay_ref_c2_4  a b dq_ref_c2_4 0 0 vdd vdd dq_ref_c2_4  sky130_fd_sc_hd__maj3_4

Cdelay_c2_1      dq_c2_1      0  {unit_load}
Cdelay_ref_c2_1  dq_ref_c2_1  0  {unit_load}
Cdelay_c2_2      dq_c2_2      0  {2*unit_load}
Cdelay_ref_c2_2  dq_ref_c2_2  0  {2*unit_load}
Cdelay_c2_4      dq_c2_4      0  {4*unit_load}
Cdelay_ref_c2_4  dq_ref_c2_4  0  {4*unit_load}

* energy
.meas tran  c2_1_q_vpwr      integ  i(vp_c2_1)      from={t_quiet}        to={t_end}
.meas tran  c2_1_i_leak      avg    i(vp_c2_1)      from=0                to={t_quiet}
.meas tran  c2_1_q_a         integ  i(va_c2_1)      from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  c2_1_q_b         integ  i(vb_c2_1)      from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  c2_1_fj          param='vdd*(c2_1_q_vpwr - c2_1_i_leak*(t_end-t_quiet) + c2_1_q_a + c2_1_q_b)*1e15'
.meas tran  ref_c2_1_q_vpwr  integ  i(vp_ref_c2_1)  from={t_quiet}        to={t_end}
.meas tran  ref_c2_1_i_leak  avg    i(vp_ref_c2_1)  from=0                to={t_quiet}
.meas tran  ref_c2_1_q_a     integ  i(va_ref_c2_1)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  ref_c2_1_q_b     integ  i(vb_ref_c2_1)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_c2_1_fj      param='vdd*(ref_c2_1_q_vpwr - ref_c2_1_i_leak*(t_end-t_quiet) + ref_c2_1_q_a + ref_c2_1_q_b)*1e15'
.meas tran  c2_2_q_vpwr      integ  i(vp_c2_2)      from={t_quiet}        to={t_end}
.meas tran  c2_2_i_leak      avg    i(vp_c2_2)      from=0                to={t_quiet}
.meas tran  c2_2_q_a         integ  i(va_c2_2)      from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  c2_2_q_b         integ  i(vb_c2_2)      from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  c2_2_fj          param='vdd*(c2_2_q_vpwr - c2_2_i_leak*(t_end-t_quiet) + c2_2_q_a + c2_2_q_b)*1e15'
.meas tran  ref_c2_2_q_vpwr  integ  i(vp_ref_c2_2)  from={t_quiet}        to={t_end}
.meas tran  ref_c2_2_i_leak  avg    i(vp_ref_c2_2)  from=0                to={t_quiet}
.meas tran  ref_c2_2_q_a     integ  i(va_ref_c2_2)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  ref_c2_2_q_b     integ  i(vb_ref_c2_2)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_c2_2_fj      param='vdd*(ref_c2_2_q_vpwr - ref_c2_2_i_leak*(t_end-t_quiet) + ref_c2_2_q_a + ref_c2_2_q_b)*1e15'
.meas tran  c2_4_q_vpwr      integ  i(vp_c2_4)      from={t_quiet}        to={t_end}
.meas tran  c2_4_i_leak      avg    i(vp_c2_4)      from=0                to={t_quiet}
.meas tran  c2_4_q_a         integ  i(va_c2_4)      from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  c2_4_q_b         integ  i(vb_c2_4)      from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  c2_4_fj          param='vdd*(c2_4_q_vpwr - c2_4_i_leak*(t_end-t_quiet) + c2_4_q_a + c2_4_q_b)*1e15'
.meas tran  ref_c2_4_q_vpwr  integ  i(vp_ref_c2_4)  from={t_quiet}        to={t_end}
.meas tran  ref_c2_4_i_leak  avg    i(vp_ref_c2_4)  from=0                to={t_quiet}
.meas tran  ref_c2_4_q_a     integ  i(va_ref_c2_4)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  ref_c2_4_q_b     integ  i(vb_ref_c2_4)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_c2_4_fj      param='vdd*(ref_c2_4_q_vpwr - ref_c2_4_i_leak*(t_end-t_quiet) + ref_c2_4_q_a + ref_c2_4_q_b)*1e15'

* delay, from the input edge that switches the output
.meas tran  c2_1_rise      trig v(b) val='vdd/2' rise=1  targ v(dq_c2_1) val='vdd/2' rise=1
.meas tran  c2_1_fall      trig v(b) val='vdd/2' fall=1  targ v(dq_c2_1) val='vdd/2' fall=1
.meas tran  ref_c2_1_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_ref_c2_1) val='vdd/2' rise=1
.meas tran  ref_c2_1_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_ref_c2_1) val='vdd/2' fall=1
.meas tran  c2_2_rise      trig v(b) val='vdd/2' rise=1  targ v(dq_c2_2) val='vdd/2' rise=1
.meas tran  c2_2_fall      trig v(b) val='vdd/2' fall=1  targ v(dq_c2_2) val='vdd/2' fall=1
.meas tran  ref_c2_2_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_ref_c2_2) val='vdd/2' rise=1
.meas tran  ref_c2_2_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_ref_c2_2) val='vdd/2' fall=1
.meas tran  c2_4_rise      trig v(b) val='vdd/2' rise=1  targ v(dq_c2_4) val='vdd/2' rise=1
.meas tran  c2_4_fall      trig v(b) val='vdd/2' fall=1  targ v(dq_c2_4) val='vdd/2' fall=1
.meas tran  ref_c2_4_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_ref_c2_4) val='vdd/2' rise=1
.meas tran  ref_c2_4_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_ref_c2_4) val='vdd/2' fall=1
.meas tran  c2_1_rise_ps      param='c2_1_rise*1e12'
.meas tran  c2_1_fall_ps      param='c2_1_fall*1e12'
.meas tran  ref_c2_1_rise_ps  param='ref_c2_1_rise*1e12'
.meas tran  ref_c2_1_fall_ps  param='ref_c2_1_fall*1e12'
.meas tran  c2_2_rise_ps      param='c2_2_rise*1e12'
.meas tran  c2_2_fall_ps      param='c2_2_fall*1e12'
.meas tran  ref_c2_2_rise_ps  param='ref_c2_2_rise*1e12'
.meas tran  ref_c2_2_fall_ps  param='ref_c2_2_fall*1e12'
.meas tran  c2_4_rise_ps      param='c2_4_rise*1e12'
.meas tran  c2_4_fall_ps      param='c2_4_fall*1e12'
.meas tran  ref_c2_4_rise_ps  param='ref_c2_4_rise*1e12'
.meas tran  ref_c2_4_fall_ps  param='ref_c2_4_fall*1e12'

* ratios to the kit
.meas tran  c2_1_ratio        param='c2_1_fj/ref_c2_1_fj'
.meas tran  c2_1_delay_ratio  param='max(c2_1_rise/ref_c2_1_rise, c2_1_fall/ref_c2_1_fall)'
.meas tran  c2_2_ratio        param='c2_2_fj/ref_c2_2_fj'
.meas tran  c2_2_delay_ratio  param='max(c2_2_rise/ref_c2_2_rise, c2_2_fall/ref_c2_2_fall)'
.meas tran  c2_4_ratio        param='c2_4_fj/ref_c2_4_fj'
.meas tran  c2_4_delay_ratio  param='max(c2_4_rise/ref_c2_4_rise, c2_4_fall/ref_c2_4_fall)'

* ----------------------------------------------------------------------------
* C-elements with reset, against maj3 with and2 in the loop
* ----------------------------------------------------------------------------
* RESET_B is held high, so its pin draws no charge; and2 takes X and RESET_B
* and closes the loop into C, as a reset C-element built from kit cells does.
* energy, each with its own sense sources
Vp_c2r_1      vdd          p_c2r_1      0
Va_c2r_1      a            a_c2r_1      0
Vb_c2r_1      b            b_c2r_1      0
Xc2r_1        a_c2r_1 b_c2r_1 vdd q_c2r_1 0 0 p_c2r_1 p_c2r_1  sky130_ds_sc_7t__c2r_1
Cc2r_1        q_c2r_1      0            {load}

Vp_ref_c2r_1  vdd          p_ref_c2r_1  0
Va_ref_c2r_1  a            a_ref_c2r_1  0
Vb_ref_c2r_1  b            b_ref_c2r_1  0
Xref_c2r_1    a_ref_c2r_1 b_ref_c2r_1 q_ref_c2r_1 0 0 p_ref_c2r_1 p_ref_c2r_1 x_ref_c2r_1  sky130_fd_sc_hd__maj3_1
Xand_ref_c2r_1  x_ref_c2r_1 vdd 0 0 p_ref_c2r_1 p_ref_c2r_1 q_ref_c2r_1  sky130_fd_sc_hd__and2_1
Cref_c2r_1    q_ref_c2r_1  0            {load}

Vp_c2r_2      vdd          p_c2r_2      0
Va_c2r_2      a            a_c2r_2      0
Vb_c2r_2      b            b_c2r_2      0
Xc2r_2        a_c2r_2 b_c2r_2 vdd q_c2r_2 0 0 p_c2r_2 p_c2r_2  sky130_ds_sc_7t__c2r_2
Cc2r_2        q_c2r_2      0            {load}

Vp_ref_c2r_2  vdd          p_ref_c2r_2  0
Va_ref_c2r_2  a            a_ref_c2r_2  0
Vb_ref_c2r_2  b            b_ref_c2r_2  0
Xref_c2r_2    a_ref_c2r_2 b_ref_c2r_2 q_ref_c2r_2 0 0 p_ref_c2r_2 p_ref_c2r_2 x_ref_c2r_2  sky130_fd_sc_hd__maj3_2
Xand_ref_c2r_2  x_ref_c2r_2 vdd 0 0 p_ref_c2r_2 p_ref_c2r_2 q_ref_c2r_2  sky130_fd_sc_hd__and2_2
Cref_c2r_2    q_ref_c2r_2  0            {load}

Vp_c2r_4      vdd          p_c2r_4      0
Va_c2r_4      a            a_c2r_4      0
Vb_c2r_4      b            b_c2r_4      0
Xc2r_4        a_c2r_4 b_c2r_4 vdd q_c2r_4 0 0 p_c2r_4 p_c2r_4  sky130_ds_sc_7t__c2r_4
Cc2r_4        q_c2r_4      0            {load}

Vp_ref_c2r_4  vdd          p_ref_c2r_4  0
Va_ref_c2r_4  a            a_ref_c2r_4  0
Vb_ref_c2r_4  b            b_ref_c2r_4  0
Xref_c2r_4    a_ref_c2r_4 b_ref_c2r_4 q_ref_c2r_4 0 0 p_ref_c2r_4 p_ref_c2r_4 x_ref_c2r_4  sky130_fd_sc_hd__maj3_4
Xand_ref_c2r_4  x_ref_c2r_4 vdd 0 0 p_ref_c2r_4 p_ref_c2r_4 q_ref_c2r_4  sky130_fd_sc_hd__and2_4
Cref_c2r_4    q_ref_c2r_4  0            {load}

* delay, at 5 fF per unit of drive
Xdelay_c2r_1          a b vdd dq_c2r_1 0 0 vdd vdd                      sky130_ds_sc_7t__c2r_1
Xdelay_ref_c2r_1      a b dq_ref_c2r_1 0 0 vdd vdd dx_ref_c2r_1        sky130_fd_sc_hd__maj3_1
Xdelay_and_ref_c2r_1  dx_ref_c2r_1 vdd 0 0 vdd vdd dq_ref_c2r_1         sky130_fd_sc_hd__and2_1
Xdelay_c2r_2          a b vdd dq_c2r_2 0 0 vdd vdd                      sky130_ds_sc_7t__c2r_2
Xdelay_ref_c2r_2      a b dq_ref_c2r_2 0 0 vdd vdd dx_ref_c2r_2        sky130_fd_sc_hd__maj3_2
Xdelay_and_ref_c2r_2  dx_ref_c2r_2 vdd 0 0 vdd vdd dq_ref_c2r_2         sky130_fd_sc_hd__and2_2
Xdelay_c2r_4          a b vdd dq_c2r_4 0 0 vdd vdd                      sky130_ds_sc_7t__c2r_4
Xdelay_ref_c2r_4      a b dq_ref_c2r_4 0 0 vdd vdd dx_ref_c2r_4        sky130_fd_sc_hd__maj3_4
Xdelay_and_ref_c2r_4  dx_ref_c2r_4 vdd 0 0 vdd vdd dq_ref_c2r_4         sky130_fd_sc_hd__and2_4

Cdelay_c2r_1      dq_c2r_1      0  {unit_load}
Cdelay_ref_c2r_1  dq_ref_c2r_1  0  {unit_load}
Cdelay_c2r_2      dq_c2r_2      0  {2*unit_load}
Cdelay_ref_c2r_2  dq_ref_c2r_2  0  {2*unit_load}
Cdelay_c2r_4      dq_c2r_4      0  {4*unit_load}
Cdelay_ref_c2r_4  dq_ref_c2r_4  0  {4*unit_load}

* energy
.meas tran  c2r_1_q_vpwr  integ  i(vp_c2r_1)  from={t_quiet}        to={t_end}
.meas tran  c2r_1_i_leak  avg    i(vp_c2r_1)  from=0                to={t_quiet}
.meas tran  c2r_1_q_a     integ  i(va_c2r_1)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  c2r_1_q_b     integ  i(vb_c2r_1)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  c2r_1_fj      param='vdd*(c2r_1_q_vpwr - c2r_1_i_leak*(t_end-t_quiet) + c2r_1_q_a + c2r_1_q_b)*1e15'
.meas tran  ref_c2r_1_q_vpwr  integ  i(vp_ref_c2r_1)  from={t_quiet}        to={t_end}
.meas tran  ref_c2r_1_i_leak  avg    i(vp_ref_c2r_1)  from=0                to={t_quiet}
.meas tran  ref_c2r_1_q_a     integ  i(va_ref_c2r_1)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  ref_c2r_1_q_b     integ  i(vb_ref_c2r_1)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_c2r_1_fj      param='vdd*(ref_c2r_1_q_vpwr - ref_c2r_1_i_leak*(t_end-t_quiet) + ref_c2r_1_q_a + ref_c2r_1_q_b)*1e15'
.meas tran  c2r_2_q_vpwr  integ  i(vp_c2r_2)  from={t_quiet}        to={t_end}
.meas tran  c2r_2_i_leak  avg    i(vp_c2r_2)  from=0                to={t_quiet}
.meas tran  c2r_2_q_a     integ  i(va_c2r_2)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  c2r_2_q_b     integ  i(vb_c2r_2)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  c2r_2_fj      param='vdd*(c2r_2_q_vpwr - c2r_2_i_leak*(t_end-t_quiet) + c2r_2_q_a + c2r_2_q_b)*1e15'
.meas tran  ref_c2r_2_q_vpwr  integ  i(vp_ref_c2r_2)  from={t_quiet}        to={t_end}
.meas tran  ref_c2r_2_i_leak  avg    i(vp_ref_c2r_2)  from=0                to={t_quiet}
.meas tran  ref_c2r_2_q_a     integ  i(va_ref_c2r_2)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  ref_c2r_2_q_b     integ  i(vb_ref_c2r_2)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_c2r_2_fj      param='vdd*(ref_c2r_2_q_vpwr - ref_c2r_2_i_leak*(t_end-t_quiet) + ref_c2r_2_q_a + ref_c2r_2_q_b)*1e15'
.meas tran  c2r_4_q_vpwr  integ  i(vp_c2r_4)  from={t_quiet}        to={t_end}
.meas tran  c2r_4_i_leak  avg    i(vp_c2r_4)  from=0                to={t_quiet}
.meas tran  c2r_4_q_a     integ  i(va_c2r_4)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  c2r_4_q_b     integ  i(vb_c2r_4)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  c2r_4_fj      param='vdd*(c2r_4_q_vpwr - c2r_4_i_leak*(t_end-t_quiet) + c2r_4_q_a + c2r_4_q_b)*1e15'
.meas tran  ref_c2r_4_q_vpwr  integ  i(vp_ref_c2r_4)  from={t_quiet}        to={t_end}
.meas tran  ref_c2r_4_i_leak  avg    i(vp_ref_c2r_4)  from=0                to={t_quiet}
.meas tran  ref_c2r_4_q_a     integ  i(va_ref_c2r_4)  from={t_a_rise-lead}  to={t_b_rise-lead}
.meas tran  ref_c2r_4_q_b     integ  i(vb_ref_c2r_4)  from={t_b_rise-lead}  to={t_a_fall-lead}
.meas tran  ref_c2r_4_fj      param='vdd*(ref_c2r_4_q_vpwr - ref_c2r_4_i_leak*(t_end-t_quiet) + ref_c2r_4_q_a + ref_c2r_4_q_b)*1e15'

* delay, from the input edge that switches the output
.meas tran  c2r_1_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_c2r_1) val='vdd/2' rise=1
.meas tran  c2r_1_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_c2r_1) val='vdd/2' fall=1
.meas tran  ref_c2r_1_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_ref_c2r_1) val='vdd/2' rise=1
.meas tran  ref_c2r_1_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_ref_c2r_1) val='vdd/2' fall=1
.meas tran  c2r_2_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_c2r_2) val='vdd/2' rise=1
.meas tran  c2r_2_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_c2r_2) val='vdd/2' fall=1
.meas tran  ref_c2r_2_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_ref_c2r_2) val='vdd/2' rise=1
.meas tran  ref_c2r_2_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_ref_c2r_2) val='vdd/2' fall=1
.meas tran  c2r_4_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_c2r_4) val='vdd/2' rise=1
.meas tran  c2r_4_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_c2r_4) val='vdd/2' fall=1
.meas tran  ref_c2r_4_rise  trig v(b) val='vdd/2' rise=1  targ v(dq_ref_c2r_4) val='vdd/2' rise=1
.meas tran  ref_c2r_4_fall  trig v(b) val='vdd/2' fall=1  targ v(dq_ref_c2r_4) val='vdd/2' fall=1
.meas tran  c2r_1_rise_ps  param='c2r_1_rise*1e12'
.meas tran  c2r_1_fall_ps  param='c2r_1_fall*1e12'
.meas tran  ref_c2r_1_rise_ps  param='ref_c2r_1_rise*1e12'
.meas tran  ref_c2r_1_fall_ps  param='ref_c2r_1_fall*1e12'
.meas tran  c2r_2_rise_ps  param='c2r_2_rise*1e12'
.meas tran  c2r_2_fall_ps  param='c2r_2_fall*1e12'
.meas tran  ref_c2r_2_rise_ps  param='ref_c2r_2_rise*1e12'
.meas tran  ref_c2r_2_fall_ps  param='ref_c2r_2_fall*1e12'
.meas tran  c2r_4_rise_ps  param='c2r_4_rise*1e12'
.meas tran  c2r_4_fall_ps  param='c2r_4_fall*1e12'
.meas tran  ref_c2r_4_rise_ps  param='ref_c2r_4_rise*1e12'
.meas tran  ref_c2r_4_fall_ps  param='ref_c2r_4_fall*1e12'

* ratios to the kit
.meas tran  c2r_1_ratio        param='c2r_1_fj/ref_c2r_1_fj'
.meas tran  c2r_1_delay_ratio  param='max(c2r_1_rise/ref_c2r_1_rise, c2r_1_fall/ref_c2r_1_fall)'
.meas tran  c2r_2_ratio        param='c2r_2_fj/ref_c2r_2_fj'
.meas tran  c2r_2_delay_ratio  param='max(c2r_2_rise/ref_c2r_2_rise, c2r_2_fall/ref_c2r_2_fall)'
.meas tran  c2r_4_ratio        param='c2r_4_fj/ref_c2r_4_fj'
.meas tran  c2r_4_delay_ratio  param='max(c2r_4_rise/ref_c2r_4_rise, c2r_4_fall/ref_c2r_4_fall)'

.end
