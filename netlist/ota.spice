* ota: folded cascode with a gain-boost amplifier on each output cascode

.subckt ota INP INN OUT VBN VBNC VBPO VBPCO VDDA VSS
Xcore INP INN OUT GN GP NL NR FOLDL FOLDR VBN VBNC VBPO VBPCO VDDA VSS ota_core
Xboostn NL NR GN VBPO VDDA VSS ota_boost_n
Xboostp FOLDL FOLDR GP VBN VBPO VBPCO VDDA VSS ota_boost_p
.ends ota
