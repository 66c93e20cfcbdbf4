* ota: folded cascode with a gain-boost amplifier on each output cascode

.subckt ota INP INN OUT VBN VBNC VBPO VBPCO VDDA VSS
Xcore INP INN OUT GN GP NL NR FOLDL FOLDR VBN VBNC VBPO VBPCO VDDA VSS ota_core
Xboostn NL NR GN VBPO VDDA VSS ota_boost_n
Xboostp FOLDL FOLDR GP VBN VBPO VBPCO VDDA VSS ota_boost_p
.ends ota

* OTA2 SIZES
* OTA1 keeps the first cut, because correlated double sampling removes its offset. OTA2 is never
* reset, so its offset reaches VSET, and ota_loop builds OTA2 from these same parameters.
* The input pair stays narrow because its gate-drain capacitance carries VDDA onto SUM2: the fold
* node follows VDDA, and every femtofarad from FOLDR to SUM2 puts about 2 mV/V on OUT2 at ff_cold.
.param ota2_in_w=54u ota2_in_l=6u ota2_in_ng=6        ; 324 um2 for the offset, at less width than the first cut
.param ota2_tail_w=40u ota2_tail_ng=16                ; 40 uA restores the gm that the long pair and its gate load cost
.param ota2_fold_w=456u ota2_fold_l=4u ota2_fold_ng=38 ; 27 uA from 12 um fingers, long for a low gm against the pair
.param ota2_mirror_w=30u ota2_mirror_l=8u ota2_mirror_ng=3 ; low gm and large area; OTA2 crosses well below its pole
.param ota2_pair_w=16u ota2_pair_l=2u ota2_pair_ng=2  ; the boost's own offset sets FOLDR against FOLDL
.param ota2_source_w=11u ota2_source_l=2u ota2_source_ng=1 ; 1.25 uA as before, at four times the area
.param ota2_sink_w=2u ota2_sink_l=8u ota2_sink_ng=1

.subckt ota2 INP INN OUT VBN VBNC VBPO VBPCO VDDA VSS
Xcore INP INN OUT GN GP NL NR FOLDL FOLDR VBN VBNC VBPO VBPCO VDDA VSS ota_core
+ in_w={ota2_in_w} in_l={ota2_in_l} in_ng={ota2_in_ng} tail_w={ota2_tail_w} tail_ng={ota2_tail_ng}
+ fold_w={ota2_fold_w} fold_l={ota2_fold_l} fold_ng={ota2_fold_ng}
+ mirror_w={ota2_mirror_w} mirror_l={ota2_mirror_l} mirror_ng={ota2_mirror_ng}
Xboostn NL NR GN VBPO VDDA VSS ota_boost_n
Xboostp FOLDL FOLDR GP VBN VBPO VBPCO VDDA VSS ota_boost_p
+ pair_w={ota2_pair_w} pair_l={ota2_pair_l} pair_ng={ota2_pair_ng}
+ source_w={ota2_source_w} source_l={ota2_source_l} source_ng={ota2_source_ng}
+ sink_w={ota2_sink_w} sink_l={ota2_sink_l} sink_ng={ota2_sink_ng}
.ends ota2
