* band.txt and spectrum.txt for tests/test_model.py: a 3 Hz high pass, then a 10 kHz low pass
VS in 0 dc 0 ac 1
C1 in a 1u
R1 a 0 53051.6477
E1 b 0 a 0 1
R2 b out 1k
C2 out 0 15.9154943n
.control
set wr_singlescale
set wr_vecnames
ac dec 10 0.01 1e6
wrdata band.txt v(out) v(a)
noise v(out) vs dec 10 1 10k
setplot previous
wrdata spectrum.txt inoise_spectrum
.endc
.end
