.subckt jt_bias IREF B VCAS IBD ILB VDD VSS

* REFERENCE INPUT
xmnr IREF IREF VSS VSS sg13_hv_nmos w=32u l=1u ng=8      ; 3 uA/um, IREF at 0.86 V
xmnp P IREF VSS VSS sg13_hv_nmos w=32u l=1u ng=8
xmpr P P VDD VDD sg13_hv_pmos w=80u l=1u ng=16            ; 1.25 uA/um, unit of every copy below

* CURRENT COPIES
xmpq1 N P VDD VDD sg13_hv_pmos w=200u l=1u ng=40         ; 5.5 x 100 uA into the npn reference; the extra 0.5 covers
*                                                          the DC loss of Le and Qa's base current in Rb
xmpq2 N P VDD VDD sg13_hv_pmos w=200u l=1u ng=40
xmpq3 N P VDD VDD sg13_hv_pmos w=40u l=1u ng=8
xmpc VCAS P VDD VDD sg13_hv_pmos w=80u l=1u ng=16            ; 100 uA into the cascode replica
xmpd IBD P VDD VDD sg13_hv_pmos w=8u l=1u ng=2             ; 10 uA, half the detector's bias
xmpl ILB P VDD VDD sg13_hv_pmos w=8u l=1u ng=2             ; 10 uA for the lead mirror

* NPN REFERENCE
* 8 x Nx=1 at 62.5 uA each is QA's density (VBE 0.777 V, npn13G2 table), so
* QA's 128 Nx carry 16 times the reference
xqr1 N NB VSS VSS npn13G2 Nx=1
xqr2 N NB VSS VSS npn13G2 Nx=1
xqr3 N NB VSS VSS npn13G2 Nx=1
xqr4 N NB VSS VSS npn13G2 Nx=1
xqr5 N NB VSS VSS npn13G2 Nx=1
xqr6 N NB VSS VSS npn13G2 Nx=1
xqr7 N NB VSS VSS npn13G2 Nx=1
xqr8 N NB VSS VSS npn13G2 Nx=1
xrx N NB VSS rppd w=1u l=30u                               ; 16 x Rb, so both bases drop alike
xrb N B VSS rppd w=2u l=3.6u                               ; Rb, 500 ohm puts B's 5 MHz pole above 60 MHz
xcn N VSS cap_cmim w=40u l=40u                             ; 2.4 pF keeps RF from B off the reference

* CASCODE GATE: VGS of a replica at 5 uA/um plus 0.75 V, clamped by VDD
xrv VCAS VR VSS rppd w=1u l=28u                              ; 7.5 kohm at 100 uA
xmrep VR VR VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2       ; 5 uA/um, xmc's density (sg13_hv table)

* DETECTOR BIAS, TEMPERATURE PART
* QT2 runs at eight times QT1's area against RT, so RT carries about
* VT ln(8 I1/I2), a current that rises with temperature. It is driven from
* IREF, not self-biased, so it needs no start-up.
xmpt1 TA P VDD VDD sg13_hv_pmos w=8u l=1u ng=2            ; 10 uA into QT1
xqt1 TA TA VSS VSS npn13G2 Nx=1 selft=0
xqt2 TC TA TE VSS npn13G2 Nx=8 selft=0
xrt TE VSS VSS rppd w=1u l=20u                             ; 5.4 kohm, about 10 uA at 27 C
xmpt2 TC TC VDD VDD sg13_hv_pmos w=8u l=1u ng=2
xmpt3 IBD TC VDD VDD sg13_hv_pmos w=8u l=1u ng=2           ; the other half of the detector's bias
.ends jt_bias
