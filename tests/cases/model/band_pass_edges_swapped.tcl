# Band-pass with its -3 dB points given in the wrong order
# expect fail
source benches/model_fit.tcl
band_pass 1.0 340e6 5e6
