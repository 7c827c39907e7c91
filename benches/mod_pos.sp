dsm_modulator at +0.5 of full scale from a supply ramp
.options num_threads=1
.param u = 0.5
.include $ROOT/benches/mod_common.inc
.end
