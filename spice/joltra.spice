.subckt joltra RFIN RFOUT TESTOUT IREF TEST ENV_EN VDD VDDD VSS

* INPUT MATCH
xcin RFIN IN1 cap_cmim w=45u l=45u                         ; 3 pF
xlb IN1 B jt_coil l=6n                                     ; with Cin, tunes B's input to 50 ohm across 1.92 to 1.98 GHz

* CORE
xcore B C E OUT VCAS IBD ILB ENV_H ICOPY VDD VSS jt_core
xle E VSS jt_coil l=0.45n                                  ; degeneration sets the input's real part

* OUTPUT MATCH
xld VDD OUT jt_coil l=2.5n                                 ; with Cout, sets the load at the drain and so the gain
xcout OUT RFOUT cap_cmim w=45u l=45u                       ; 3 pF

* BIAS AND TEST
xbias IREF B VCAS IBD ILB VDD VSS jt_bias
xtmux ICOPY TESTOUT TEST ENV_EN ENV_H VDD VDDD VSS jt_tmux
.ends joltra
