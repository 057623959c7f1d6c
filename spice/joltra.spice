.subckt joltra RFIN RFOUT TESTOUT IREF TEST ENV_EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VDDD VSS

* INPUT MATCH
xcin RFIN IN1 cap_cmim w=45u l=45u                         ; 3 pF
xlb IN1 B jt_coil l=6n                                     ; with Cin, tunes B's input to 50 ohm across 1.92 to 1.98 GHz
xrlb IN1 B VSS rppd w=1u l=6.5u                            ; 1.8 kohm across Lb keeps mu' above 1.05 up to 10 GHz, no DC or baseband load on B

* CORE
xcore B IN1 C E OUT VCAS IBD ILB ENV_H ICOPY TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS jt_core
xstrap E ES jt_coil l=0.082n                               ; drawn emitter and ground straps, estimated, since the extraction has no inductance
xle ES VSS jt_coil l=0.45n                                 ; degeneration sets the input's real part
xwb B VSS cparasitic c=15f                                 ; about 100 um of 1 um track from the core's B pin to Lb and jt_bias

* OUTPUT MATCH
xld VDD OUT jt_coil l=2.5n                                 ; with Cout, sets the load at the drain and so the gain
xcout OUT RFOUT cap_cmim w=45u l=45u                       ; 3 pF
xrout RFOUT VSS VSS rppd w=1u l=6u                         ; 1.8 kohm loads the output below the band, mu above 1.05 from 0.5 GHz

* BIAS AND TEST
xbias IREF B VCAS IBD ILB VDD VSS jt_bias
xtmux ICOPY TESTOUT TEST ENV_EN ENV_H VDD VDDD VSS jt_tmux
.ends joltra
