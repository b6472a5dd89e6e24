# Inputs of tests/test_model.py

| File | Written by |
|---|---|
| `band.txt`, `spectrum.txt` | ngspice from `band.sp`: a 3 Hz high pass and a 10 kHz low pass, swept and its noise |
| `garbled.txt`, `nan.txt` | `band.txt` with a short last row, and with one value made nan |
| `failed.log` | ngspice from `fail.sp`, which asks for a vector that does not exist |
| `model_pixel.log` | the model bench's run of `benches/model_pixel.sp` at sf_hot |
