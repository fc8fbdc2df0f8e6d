# Model coefficients for the logic bench at tt. All but k3 were typed in from the coefficient and
# sense-chain runs at tt (extracted mixer, on the tree of commit d831a60 with the model's benches
# added). k3 is gain_low_vv over the square of the tt intercept at the mixer input,
# a_rx_v * 10^(-11.2/20), where -11.2 dBm is the IIP3 (extracted, worse of I and Q) of the twotone
# bench at tt in the CI run of commit 29127ed. The logic bench does not judge IIP3. The draws and
# the noise were chosen, by running this bench, so that each mixer has decisions that went to a
# seventh vote.

label = "logic"
draws = [1, 2, 3, 4]
noise_sigma_v = 40.6e-6

[coefficients]
a_rx_v = 2.7416
gain_low_vv = 1.8530
k3_v_per_v3 = 3.2499
blocker_v = 0.12137
shift_base_v = 4.26e-7
shift_switch_delvto_v_per_v = 0.012248
shift_switch_factuo_v = -0.0024658
shift_load_v = -0.012264
cm_step_v = -0.014130
load_ohm = 276.53
upper_ohm = 146.42
unit_ohm = 46361.0
upper_n_ohm = 146.42
unit_n_ohm = 46362.0
trim_beat_re = 0.92793
trim_beat_im = -0.21360
load_beat_re = 0.92841
load_beat_im = -0.20578
load_current_a = 1.3155e-3

[sense]
cm_residual = -2.2e-10
lpf_tau_s = 1.586e-6
preamp_gain = 16875.0
