bring-up transport check: lock and test_out follow rst_n, fail and refused stay low, the ring runs at 3.0 GHz
.param vdd=0.7
vrst_n rst_n 0 dc 0 external
vsclk sclk 0 dc 0 external
vsdata sdata 0 dc 0 external
vsle sle 0 dc 0 external
aport [rst_n sclk sdata sle] [rst_n_d sclk_d sdata_d sle_d] adc
alock rst_n_d lock_d buffer
atest rst_n_d test_out_d buffer
afail fail_d low
arefused refused_d low
astatus [lock_d fail_d refused_d test_out_d] [lock fail refused test_out] dac
bcycles cycles 0 v=3e9*time
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model buffer d_buffer(rise_delay=1n fall_delay=1n)
.model low d_pulldown(load=0)
.save v(lock) v(fail) v(refused) v(test_out) v(cycles)
.end
