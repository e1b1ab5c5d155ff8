# Threshold scan of the model

Made by `make scurve` at tt: the Verilog-A model with its parameters from the extracted core and the
schematic shaper and discriminator, a seeded noise source set to the transistor chain's .noise ENC, and
2400 e injected 1000 times at each threshold. The fit is `calib/scurve.py`'s, and its errors are
its own statistical ones.

| Figure | Value |
|---|---|
| ENC from .noise (transistors) | 72.8 e |
| ENC from the fit | 69.2 +- 0.7 e (-4.87 %) |
| Threshold set (noiseless trip of 2400 e) | 136.120 mV |
| Threshold from the fit | 136.213 +- 0.041 mV (+0.068 %) |
| Noise set at sh | 4.315 mV rms |
| S-curve width | 3.929 mV |
| Gain at the shaper peak (transistors) | 59.30 uV/e |
| Gain from the scan (trip over charge) | 56.76 uV/e |
| Points, trials at each | 41, 1000 |
| CPU time | 505 s |

| Threshold (mV above rest) | Counts | Fraction | Fit |
|---|---|---|---|
| 121.018 | 1000 | 1.000 | 1.000 |
| 121.773 | 999 | 0.999 | 1.000 |
| 122.528 | 1000 | 1.000 | 1.000 |
| 123.283 | 1000 | 1.000 | 1.000 |
| 124.038 | 998 | 0.998 | 0.999 |
| 124.793 | 997 | 0.997 | 0.998 |
| 125.548 | 999 | 0.999 | 0.997 |
| 126.303 | 999 | 0.999 | 0.994 |
| 127.058 | 987 | 0.987 | 0.990 |
| 127.814 | 982 | 0.982 | 0.984 |
| 128.569 | 973 | 0.973 | 0.974 |
| 129.324 | 963 | 0.963 | 0.960 |
| 130.079 | 946 | 0.946 | 0.941 |
| 130.834 | 917 | 0.917 | 0.915 |
| 131.589 | 873 | 0.873 | 0.880 |
| 132.344 | 835 | 0.835 | 0.838 |
| 133.100 | 795 | 0.795 | 0.786 |
| 133.855 | 709 | 0.709 | 0.726 |
| 134.610 | 644 | 0.644 | 0.658 |
| 135.365 | 586 | 0.586 | 0.585 |
| 136.120 | 515 | 0.515 | 0.509 |
| 136.875 | 439 | 0.439 | 0.433 |
| 137.630 | 367 | 0.367 | 0.359 |
| 138.385 | 288 | 0.288 | 0.290 |
| 139.141 | 228 | 0.228 | 0.228 |
| 139.896 | 192 | 0.192 | 0.174 |
| 140.651 | 116 | 0.116 | 0.129 |
| 141.406 | 91 | 0.091 | 0.093 |
| 142.161 | 72 | 0.072 | 0.065 |
| 142.916 | 38 | 0.038 | 0.044 |
| 143.671 | 22 | 0.022 | 0.029 |
| 144.426 | 24 | 0.024 | 0.018 |
| 145.181 | 12 | 0.012 | 0.011 |
| 145.937 | 8 | 0.008 | 0.007 |
| 146.692 | 7 | 0.007 | 0.004 |
| 147.447 | 0 | 0.000 | 0.002 |
| 148.202 | 0 | 0.000 | 0.001 |
| 148.957 | 0 | 0.000 | 0.001 |
| 149.712 | 0 | 0.000 | 0.000 |
| 150.467 | 1 | 0.001 | 0.000 |
| 151.222 | 0 | 0.000 | 0.000 |
