channel  package data channel loss, crosstalk and pulse response
* ----------------------------------------------------------------------------
* channel.sp  package data channel loss, crosstalk and pulse
* ----------------------------------------------------------------------------

.include $ROOT/channel/channel_data.sp

* ----------------------------------------------------------------------------
* Victim driven
* ----------------------------------------------------------------------------
* 1 V open circuit behind 50 ohm, so S21 is twice the far-end voltage. The
* pulse is 100 ps wide at half height with 20 ps edges.

Vthru   src_t   0       dc 0 ac 1 pulse(0 1 20p 20p 20p 80p 100n)
Rthru   src_t   in_v_t  50
Rin_lt  in_l_t  0       50
Rin_rt  in_r_t  0       50
Xthru   in_l_t in_v_t in_r_t out_l_t out_v_t out_r_t 0 channel_data
Rout_lt out_l_t 0       50
Rout_vt out_v_t 0       50
Rout_rt out_r_t 0       50

* ----------------------------------------------------------------------------
* Left neighbour driven
* ----------------------------------------------------------------------------

Vleft   src_l   0       dc 0 ac 1
Rleft   src_l   in_l_l  50
Rin_vl  in_v_l  0       50
Rin_rl  in_r_l  0       50
Xleft   in_l_l in_v_l in_r_l out_l_l out_v_l out_r_l 0 channel_data
Rout_ll out_l_l 0       50
Rout_vl out_v_l 0       50
Rout_rl out_r_l 0       50

* ----------------------------------------------------------------------------
* Right neighbour driven
* ----------------------------------------------------------------------------

Vright  src_r   0       dc 0 ac 1
Rright  src_r   in_r_r  50
Rin_lr  in_l_r  0       50
Rin_vr  in_v_r  0       50
Xright  in_l_r in_v_r in_r_r out_l_r out_v_r out_r_r 0 channel_data
Rout_lr out_l_r 0       50
Rout_vr out_v_r 0       50
Rout_rr out_r_r 0       50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* S21 and crosstalk
* ----------------------------------------------------------------------------
* The 25 MHz step gives the inverse FFT a 40 ns period, far longer than the
* pulse and its tail.

ac lin 4001 0 100G

let s21        = 2*v(out_v_t)
let loss       = 1/s21
let fext_left  = 2*v(out_v_l)
let fext_right = 2*v(out_v_r)
let next_left  = 2*v(in_v_l)
let next_right = 2*v(in_v_r)
let delay      = -deriv(cph(s21))/(2*pi)*1e12

meas ac loss_db        find vdb(loss)       at=5G
meas ac loss_2g5_db    find vdb(loss)       at=2.5G
meas ac loss_10g_db    find vdb(loss)       at=10G
meas ac fext_left_db   find vdb(fext_left)  at=5G
meas ac fext_right_db  find vdb(fext_right) at=5G
meas ac next_left_db   max  vdb(next_left)  from=10M to=10G
meas ac next_right_db  max  vdb(next_right) from=10M to=10G
meas ac delay_5g_ps    find delay           at=5G

print loss_db
print fext_left_db
print fext_right_db

let s21_re = real(s21)
let s21_im = imag(s21)
wrdata channel_s21.txt s21_re s21_im

* ----------------------------------------------------------------------------
* Pulse response
* ----------------------------------------------------------------------------

tran 0.5p 3n 0 0.5p

let stimulus = v(src_t)
let response = v(out_v_t)
wrdata channel_pulse.txt stimulus response
.endc

.end
