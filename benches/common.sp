* Alom: parameters every deck shares (loaded by [spice] include in signoff/alom.toml).
* vt_sigma is the transistors' threshold mismatch sigma: 0 except in mismatch runs (12m).
.param vt_sigma=0
