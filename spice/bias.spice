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

* DETECTOR BIAS
* ILB is taken from the same leg as IBD, so the gain cell's two inputs come up
* together at power-up and match over process, and the lead's two halves cancel.
* IBD takes its own copy of IREF, with a cascode on the copy's nMOS drain. Taken
* from P, whose nMOS drain follows VDD, IBD moved by 1.2 % per 0.1 V of supply.
xmnd DN IREF VSS VSS sg13_hv_nmos w=32u l=1u ng=8         ; as xmnr for matching, 92 uA at a drain of 0.33 V
xmnk PD VK DN VSS sg13_hv_nmos w=160u l=1u ng=32          ; near weak inversion, 0.14 V of VDS at ss_cold and 1.4 V
xmpk VK P VDD VDD sg13_hv_pmos w=2u l=1u ng=1             ; 2.5 uA
xmnw VK VK VSS VSS sg13_hv_nmos w=1u l=5u ng=1            ; VK 1.12 V at tt, 1.16 V at ss_cold
xmpe PD PD VDD VDD sg13_hv_pmos w=240u l=2u ng=48         ; long pair for matching, 0.87 V of VSG at tt
xmpd IBD PD VDD VDD sg13_hv_pmos w=50u l=2u ng=10         ; 19.2 uA
xmpl ILB PD VDD VDD sg13_hv_pmos w=25u l=2u ng=5          ; 9.6 uA, IDET's quiescent DC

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

* CASCODE GATE
* The replica's source sits at the target VCE, so it carries xmc's body effect
* and VCAS follows xmc's VGS at that VCE. Its own source runs near weak
* inversion, so it stays saturated up to about VDD - 0.15 V. At 1.4 V and the
* slow corners it falls to 80 uA and clamps VCAS 70 to 90 mV below VDD.
xmnv PV IREF VSS VSS sg13_hv_nmos w=8u l=1u ng=2          ; 25 uA
xmpv PV PV VDD VDD sg13_hv_pmos w=100u l=1u ng=20         ; 0.25 uA/um, VSD(sat) near 0.1 V
xmpc VCAS PV VDD VDD sg13_hv_pmos w=400u l=1u ng=80       ; 100 uA slews xcvcas in 120 ns at power-up
xmrep VCAS VCAS VR VSS sg13_hv_nmos w=20u l=0.45u ng=2    ; 5 uA/um and xmc's finger, body on VSS as xmc's
xrv VR VSS VSS rppd w=1u l=17u                            ; 4.4 kohm, VCE 0.43 V at tt, VCAS 1.21 V at ff_cold

.ends jt_bias
