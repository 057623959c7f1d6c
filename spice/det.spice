.subckt jt_det B IN1 IBD IDET ICOPY ENV_H VDD VSS

* BASE-VOLTAGE DEVICE
* 16 x Nx=1 at 1.25 uA each, VBE 0.67 V and gm/IC 37.7 /V (npn13G2 table)
xqd1 IBD IBD VSS VSS npn13G2 Nx=1
xqd2 IBD IBD VSS VSS npn13G2 Nx=1
xqd3 IBD IBD VSS VSS npn13G2 Nx=1
xqd4 IBD IBD VSS VSS npn13G2 Nx=1
xqd5 IBD IBD VSS VSS npn13G2 Nx=1
xqd6 IBD IBD VSS VSS npn13G2 Nx=1
xqd7 IBD IBD VSS VSS npn13G2 Nx=1
xqd8 IBD IBD VSS VSS npn13G2 Nx=1
xqd9 IBD IBD VSS VSS npn13G2 Nx=1
xqd10 IBD IBD VSS VSS npn13G2 Nx=1
xqd11 IBD IBD VSS VSS npn13G2 Nx=1
xqd12 IBD IBD VSS VSS npn13G2 Nx=1
xqd13 IBD IBD VSS VSS npn13G2 Nx=1
xqd14 IBD IBD VSS VSS npn13G2 Nx=1
xqd15 IBD IBD VSS VSS npn13G2 Nx=1
xqd16 IBD IBD VSS VSS npn13G2 Nx=1

* SENSE
* QS copies the diode's density, 20 uA in all
xqs1 CS DB VSS VSS npn13G2 Nx=1
xqs2 CS DB VSS VSS npn13G2 Nx=1
xqs3 CS DB VSS VSS npn13G2 Nx=1
xqs4 CS DB VSS VSS npn13G2 Nx=1
xqs5 CS DB VSS VSS npn13G2 Nx=1
xqs6 CS DB VSS VSS npn13G2 Nx=1
xqs7 CS DB VSS VSS npn13G2 Nx=1
xqs8 CS DB VSS VSS npn13G2 Nx=1
xqs9 CS DB VSS VSS npn13G2 Nx=1
xqs10 CS DB VSS VSS npn13G2 Nx=1
xqs11 CS DB VSS VSS npn13G2 Nx=1
xqs12 CS DB VSS VSS npn13G2 Nx=1
xqs13 CS DB VSS VSS npn13G2 Nx=1
xqs14 CS DB VSS VSS npn13G2 Nx=1
xqs15 CS DB VSS VSS npn13G2 Nx=1
xqs16 CS DB VSS VSS npn13G2 Nx=1
xrs IBD DB VSS rppd w=0.5u l=20u                            ; 10 kohm, RF off the diode

* SENSE TAP
* B's swing falls at the slow corners and IN1's rises, and IN1 leads B by about
* 100 degrees, so QS senses both, IN1 four times as strongly. The swing squared
* then holds within 3 % over process at 27 C.
xcd B DB cap_cmim w=5.8u l=5.8u                            ; 50 fF from B
xci IN1 DB cap_cmim w=11.5u l=11.5u                        ; 200 fF from IN1, four times xcd
xc2 DB VSS cap_cmim w=12.7u l=12.7u                        ; 240 fF, DB near 20 mV at tt, light enough for square law

* REPLICA: QR, undriven, 8 + 8 x Nx=1 take half of Ic(QS) off each output
xqrd1 IDET NR VSS VSS npn13G2 Nx=1
xqrd2 IDET NR VSS VSS npn13G2 Nx=1
xqrd3 IDET NR VSS VSS npn13G2 Nx=1
xqrd4 IDET NR VSS VSS npn13G2 Nx=1
xqrd5 IDET NR VSS VSS npn13G2 Nx=1
xqrd6 IDET NR VSS VSS npn13G2 Nx=1
xqrd7 IDET NR VSS VSS npn13G2 Nx=1
xqrd8 IDET NR VSS VSS npn13G2 Nx=1
xqrc1 ICOPY NR VSS VSS npn13G2 Nx=1
xqrc2 ICOPY NR VSS VSS npn13G2 Nx=1
xqrc3 ICOPY NR VSS VSS npn13G2 Nx=1
xqrc4 ICOPY NR VSS VSS npn13G2 Nx=1
xqrc5 ICOPY NR VSS VSS npn13G2 Nx=1
xqrc6 ICOPY NR VSS VSS npn13G2 Nx=1
xqrc7 ICOPY NR VSS VSS npn13G2 Nx=1
xqrc8 ICOPY NR VSS VSS npn13G2 Nx=1
xrr IBD NR VSS rppd w=0.5u l=20u

* DARK REPLICA
* QS copied at its own density and current with no drive. CZ sits at CS's
* dark DC and is stiff enough to take the held gate's filter current.
xqz1 CZ NR VSS VSS npn13G2 Nx=1
xqz2 CZ NR VSS VSS npn13G2 Nx=1
xqz3 CZ NR VSS VSS npn13G2 Nx=1
xqz4 CZ NR VSS VSS npn13G2 Nx=1
xqz5 CZ NR VSS VSS npn13G2 Nx=1
xqz6 CZ NR VSS VSS npn13G2 Nx=1
xqz7 CZ NR VSS VSS npn13G2 Nx=1
xqz8 CZ NR VSS VSS npn13G2 Nx=1
xqz9 CZ NR VSS VSS npn13G2 Nx=1
xqz10 CZ NR VSS VSS npn13G2 Nx=1
xqz11 CZ NR VSS VSS npn13G2 Nx=1
xqz12 CZ NR VSS VSS npn13G2 Nx=1
xqz13 CZ NR VSS VSS npn13G2 Nx=1
xqz14 CZ NR VSS VSS npn13G2 Nx=1
xqz15 CZ NR VSS VSS npn13G2 Nx=1
xqz16 CZ NR VSS VSS npn13G2 Nx=1
xmpz CZ CZ VDD VDD sg13_hv_pmos w=10u l=1u ng=2             ; as xmpd

* OUTPUT MIRROR
* 2 uA/um at 20 uA, long channel for matching between IDET and ICOPY
xmpd CS CS VDD VDD sg13_hv_pmos w=10u l=1u ng=2
xmpo IDET GO VDD VDD sg13_hv_pmos w=10u l=1u ng=2
xmpc CC CS VDD VDD sg13_hv_pmos w=10u l=1u ng=2

* COPY CASCODE
* Holds xmpc's drain, so TESTOUT and VDD move the copy by little. The long bias
* diode puts CB about 0.25 V below CS, which leaves xmpc about 0.37 V and the
* cascode room up to TESTOUT at VDD - 0.5 V.
xmcc ICOPY CB CC VDD sg13_hv_pmos w=40u l=0.5u ng=8
xmcb CB CB VDD VDD sg13_hv_pmos w=1u l=4u ng=1              ; 1.25 uA from xqcb, about 1.2 V of VSG
xqcb CB NR VSS VSS npn13G2 Nx=1                             ; QS's density, undriven
xrkc VDD CC VSS rppd w=0.5u l=390u                          ; 200 kohm keeps CC off the floor with every rail at 0 V

* HELD GATE
* CS low-passed by two RC sections whose capacitors return to the dark
* replica's gate, not to a rail. GF keeps CS's DC, envelope rise included, and
* follows CS at power-up because CS and CZ move together.
xrh1 CS GF1 VSS rppd w=0.5u l=255u                          ; 130 kohm
xch1 GF1 CZ cap_cmim w=26u l=26u                            ; 1 pF, 130 ns
xrh2 GF1 GF VSS rppd w=0.5u l=510u                          ; 260 kohm, twice xrh1 to limit loading of the first section
xch2 GF CZ cap_cmim w=18.4u l=18.4u                         ; 0.5 pF, 130 ns; 5 MHz at GF about 25 dB below CS

* INJECTION SELECT
* ENV_H low gives xmpo the held gate, so R1 keeps its DC in both states and
* C1 never pushes charge into B. The test copy keeps the signal.
xmpi ENV_L ENV_H VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xmni ENV_L ENV_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsn CS ENV_H GO VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmsp CS ENV_L GO VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmzn GF ENV_L GO VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmzp GF ENV_H GO VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrk GO CZ VSS rppd w=0.5u l=390u                            ; 200 kohm keeps GO from floating with both gates off at power-up

* WIRE LOADS
* From the drawn core's extraction, each net's total rounded to 5 fF
xwz CZ VSS cparasitic c=125f
xwi IBD VSS cparasitic c=120f
xwd IDET VSS cparasitic c=115f
xwdb DB VSS cparasitic c=110f
xwcs CS VSS cparasitic c=95f
xwf GF VSS cparasitic c=80f
xwn NR VSS cparasitic c=75f
xwcp ICOPY VSS cparasitic c=70f
xwf1 GF1 VSS cparasitic c=65f
xwgo GO VSS cparasitic c=40f
xwcc CC VSS cparasitic c=30f
xwh ENV_H VSS cparasitic c=25f
xwcb CB VSS cparasitic c=20f
xwl ENV_L VSS cparasitic c=20f
.ends jt_det
