* Written by siksize noise encoder-5v --workers 3; edits are overwritten
* inoise_density is the largest white density of one sensor half at 1/(2T) = 9.615e+07 Hz over 20 conditions, at ff, 125 C, 1.98 V
* inoise_sigma is the sigma of a source held for noise_step with that density
* iflicker_sigma is the root of the largest flicker variance from 1 Hz to 9.615e+07 Hz, at sf, -40 C, 1.98 V
.param noise_step=1e-09
.param inoise_density=1.42078e-24
.param inoise_sigma=2.665315e-08
.param iflicker_sigma=6.000768e-10
