* linear_loop: two linear loops of known return ratio, probed as the loop bench probes the follower
* Each has a gain stage with one pole, an output resistance into a capacitor and a load on fb, so
* that the voltage injection alone misreads the loop gain. The test computes the same loops by hand.

* min: gain 1000
Vin_min min_in 0 0
Emin_difference min_d 0 min_in min_fb 1000
Rmin_pole min_d min_p 1k
Cmin_pole min_p 0 159.15n
Emin_buffer min_a 0 min_p 0 1
Rmin_out min_a min_out 10k
Cmin_out min_out 0 10p
Rmin_load min_fb 0 20k
Cmin_load min_fb 0 5p
Vprobe_min min_out min_fb dc 0 ac 1
Iprobe_min 0 min_out dc 0 ac 0

* max: gain 3000
Vin_max max_in 0 0
Emax_difference max_d 0 max_in max_fb 3000
Rmax_pole max_d max_p 1k
Cmax_pole max_p 0 159.15n
Emax_buffer max_a 0 max_p 0 1
Rmax_out max_a max_out 10k
Cmax_out max_out 0 10p
Rmax_load max_fb 0 20k
Cmax_load max_fb 0 5p
Vprobe_max max_out max_fb dc 0 ac 1
Iprobe_max 0 max_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1g
alter @vprobe_min[acmag] = 0
alter @vprobe_max[acmag] = 0
alter @iprobe_min[acmag] = 1
alter @iprobe_max[acmag] = 1
ac dec 50 1 1g
let min_out_re = real(ac1.v(min_out))
let min_out_im = imag(ac1.v(min_out))
let min_fb_re = real(ac1.v(min_fb))
let min_fb_im = imag(ac1.v(min_fb))
let min_into_fb_re = real(i(vprobe_min))
let min_into_fb_im = imag(i(vprobe_min))
let min_into_out_re = 1 - min_into_fb_re
let min_into_out_im = -min_into_fb_im
let max_out_re = real(ac1.v(max_out))
let max_out_im = imag(ac1.v(max_out))
let max_fb_re = real(ac1.v(max_fb))
let max_fb_im = imag(ac1.v(max_fb))
let max_into_fb_re = real(i(vprobe_max))
let max_into_fb_im = imag(i(vprobe_max))
let max_into_out_re = 1 - max_into_fb_re
let max_into_out_im = -max_into_fb_im
wrdata loop.txt min_out_re min_out_im min_fb_re min_fb_im min_into_out_re min_into_out_im min_into_fb_re min_into_fb_im max_out_re max_out_im max_fb_re max_fb_im max_into_out_re max_into_out_im max_into_fb_re max_into_fb_im
.endc
.end
