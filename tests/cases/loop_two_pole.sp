* Two-pole loop with a known loop gain, for the loop-gain tests
* ============================================================================
* loop_two_pole.sp  double injection at two cuts of a behavioural loop
* ============================================================================
* Written for tests/meas.test. The loop is an inverting amplifier of gain
* 100, an R2-C2 low pass (1 kohm, 1 nF) and a unity buffer, whose output
* drives the input node through Ro = 1 kohm into RL = 10 kohm parallel
* CL = 100 pF. Its loop gain is
*
*   T = 100 / (1 + j w R2 C2) * ZL / (Ro + ZL),  ZL = RL || 1/(j w CL)
*
* single_in cuts between Ro and the input node, single_mid between R2 and
* C2. The dual copies add Rp = 5 kohm from the buffer output straight to
* the input node, a second path that the cut at the input node leaves
* whole, so their two cuts must disagree.

.subckt stage in mid_drv mid_ld out
e1   a   0   in  0   -100
r2   a   mid_drv  1k
c2   mid_ld  0  1n
e2   out  0  mid_ld 0  1
.ends stage

* ---------------------------------------------------------------- single loop, cut at the input
x_si   si_ld  si_mid  si_mid  si_out  stage
ro_si  si_out  si_drv  1k
v_inj_single_in  si_ld  si_drv  dc 0 ac 1
i_inj_single_in  0  si_drv  dc 0 ac 0
rl_si  si_ld  0  10k
cl_si  si_ld  0  100p

* ---------------------------------------------------------------- single loop, cut between R2 and C2
x_sm   sm_in  sm_drv  sm_ld  sm_out  stage
ro_sm  sm_out  sm_in  1k
rl_sm  sm_in  0  10k
cl_sm  sm_in  0  100p
v_inj_single_mid  sm_ld  sm_drv  dc 0 ac 1
i_inj_single_mid  0  sm_drv  dc 0 ac 0

* ---------------------------------------------------------------- two paths, cut at the input
x_di   di_ld  di_mid  di_mid  di_out  stage
ro_di  di_out  di_drv  1k
rp_di  di_out  di_ld  5k
v_inj_dual_in  di_ld  di_drv  dc 0 ac 1
i_inj_dual_in  0  di_drv  dc 0 ac 0
rl_di  di_ld  0  10k
cl_di  di_ld  0  100p

* ---------------------------------------------------------------- two paths, cut between R2 and C2
x_dm   dm_in  dm_drv  dm_ld  dm_out  stage
ro_dm  dm_out  dm_in  1k
rp_dm  dm_out  dm_in  5k
rl_dm  dm_in  0  10k
cl_dm  dm_in  0  100p
v_inj_dual_mid  dm_ld  dm_drv  dc 0 ac 1
i_inj_dual_mid  0  dm_drv  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e9
alter @v_inj_single_in[acmag]=0
alter @v_inj_single_mid[acmag]=0
alter @v_inj_dual_in[acmag]=0
alter @v_inj_dual_mid[acmag]=0
alter @i_inj_single_in[acmag]=1
alter @i_inj_single_mid[acmag]=1
alter @i_inj_dual_in[acmag]=1
alter @i_inj_dual_mid[acmag]=1
ac dec 40 1e3 1e9
let single_in_drv_re  = real(ac1.v(si_drv))
let single_in_drv_im  = imag(ac1.v(si_drv))
let single_in_ld_re   = real(ac1.v(si_ld))
let single_in_ld_im   = imag(ac1.v(si_ld))
let single_in_i_re    = real(ac2.i(v_inj_single_in))
let single_in_i_im    = imag(ac2.i(v_inj_single_in))
let single_mid_drv_re = real(ac1.v(sm_drv))
let single_mid_drv_im = imag(ac1.v(sm_drv))
let single_mid_ld_re  = real(ac1.v(sm_ld))
let single_mid_ld_im  = imag(ac1.v(sm_ld))
let single_mid_i_re   = real(ac2.i(v_inj_single_mid))
let single_mid_i_im   = imag(ac2.i(v_inj_single_mid))
let dual_in_drv_re    = real(ac1.v(di_drv))
let dual_in_drv_im    = imag(ac1.v(di_drv))
let dual_in_ld_re     = real(ac1.v(di_ld))
let dual_in_ld_im     = imag(ac1.v(di_ld))
let dual_in_i_re      = real(ac2.i(v_inj_dual_in))
let dual_in_i_im      = imag(ac2.i(v_inj_dual_in))
let dual_mid_drv_re   = real(ac1.v(dm_drv))
let dual_mid_drv_im   = imag(ac1.v(dm_drv))
let dual_mid_ld_re    = real(ac1.v(dm_ld))
let dual_mid_ld_im    = imag(ac1.v(dm_ld))
let dual_mid_i_re     = real(ac2.i(v_inj_dual_mid))
let dual_mid_i_im     = imag(ac2.i(v_inj_dual_mid))
wrdata injection.dat single_in_drv_re single_in_drv_im single_in_ld_re single_in_ld_im single_in_i_re single_in_i_im single_mid_drv_re single_mid_drv_im single_mid_ld_re single_mid_ld_im single_mid_i_re single_mid_i_im dual_in_drv_re dual_in_drv_im dual_in_ld_re dual_in_ld_im dual_in_i_re dual_in_i_im dual_mid_drv_re dual_mid_drv_im dual_mid_ld_re dual_mid_ld_im dual_mid_i_re dual_mid_i_im
.endc
.end
