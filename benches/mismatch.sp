mismatch: PTAT current error after one-point calibration at 30 C in both modes, on signoff's mismatch draw
.include $ROOT/benches/mismatch_body.inc
.end
