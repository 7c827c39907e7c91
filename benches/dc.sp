dsm_modulator at a DC input u of full scale from a supply ramp; u comes from the row's at
.options num_threads=1
.include $ROOT/benches/mod_common.inc
.end
