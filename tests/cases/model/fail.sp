* a deck whose sweep fails part way, for tests/test_model.py
VS in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1u
.control
ac lin 1 100 100
let gain_code_0 = vm(out)
print gain_code_0
wrdata missing.txt v(nowhere)
.endc
.end
