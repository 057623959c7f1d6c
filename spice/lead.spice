.subckt jt_lead IDET B ILB TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* GAIN CELL
* QL1 takes IDET and QL2 the same DC from ILB, and the pair QG1/QG2+QG3 at
* eight times their area splits its tail as IDET to ILB. The tail is the pair's
* own delta-VBE across RT, so the cell's gain rises with absolute temperature.
* QG2 sinks half of the complement straight from R1T, and xmp2 sources half of
* QG1's current into R1T, so the two quiescent halves cancel there and the
* envelope adds. QG3 returns the other half of the complement to VDD.
xql1 IDET IDET VSS VSS npn13G2 Nx=1                        ; 9.6 uA, the detector's net output
xql2 ILB ILB VSS VSS npn13G2 Nx=1                          ; 9.6 uA from jt_bias, IDET's DC
xqg1 G1 IDET T VSS npn13G2 Nx=8
xqg2 R1T ILB T VSS npn13G2 Nx=4                            ; half of the complement, as xmp2 is half of xmp1
xqg3 VDD ILB T VSS npn13G2 Nx=4
xrt T VSS VSS rppd w=1u l=3.2u                             ; about 40 uA of tail, depth r near 0.57 at tt

* LEAD MIRROR
* xmp1's gate is G1 behind RZ, and xmp2 takes G1 itself, so the bank's
* capacitance on G0 makes a zero at RZ C against xmp1's pole at C over gm.
* The zero cancels the detector's, the mirrors' and B's lags up to 20 MHz.
* At 0.5 um the pair sits near weak inversion at 30 uA, so G1's pole is far
* above the band.
xmp1 G1 G0 VDD VDD sg13_hv_pmos w=80u l=0.5u ng=4
xmp2 R1T G1 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=2
xrz G1 G0 VSS rppd w=1u l=42.47u                           ; 11 kohm, ten times xmp1's 1/gm
xcg G0 VSS cap_cmim w=14u l=14u                            ; fixed part of the zero, puts the typical part's code near 1000

* ENVELOPE-PHASE TRIM
* Each bit adds unit MIMs on G0, so each code step moves the zero down and
* leads by about 1 degree at 5 MHz (0.7 at ff_hot, 1.3 at ss_cold). A bottom
* plate is switched to VSS by an nMOS whose gate takes its TRIM pin straight
* from VDDD. A keeper holds each free plate at VSS, its on-state voltage, so a
* code change moves no DC. The keepers go as 1/C, about twice each bit's
* reactance at 5 MHz, so the bits stay binary weighted.
xct0 G0 S0 cap_cmim w=9u l=9u                              ; bit 0, one unit of about 0.12 pF
xct1a G0 S1 cap_cmim w=9u l=9u                             ; bit 1, two units
xct1b G0 S1 cap_cmim w=9u l=9u
xct2a G0 S2 cap_cmim w=9u l=9u                             ; bit 2, four units
xct2b G0 S2 cap_cmim w=9u l=9u
xct2c G0 S2 cap_cmim w=9u l=9u
xct2d G0 S2 cap_cmim w=9u l=9u
xct3a G0 S3 cap_cmim w=9u l=9u                             ; bit 3, eight units
xct3b G0 S3 cap_cmim w=9u l=9u
xct3c G0 S3 cap_cmim w=9u l=9u
xct3d G0 S3 cap_cmim w=9u l=9u
xct3e G0 S3 cap_cmim w=9u l=9u
xct3f G0 S3 cap_cmim w=9u l=9u
xct3g G0 S3 cap_cmim w=9u l=9u
xct3h G0 S3 cap_cmim w=9u l=9u
xms0 S0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u          ; on-resistance a few percent
xms1 S1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u          ; of RZ at 1.08 V of drive
xms2 S2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xms3 S3 TRIM3 VSS VSS sg13_hv_nmos w=2u l=0.45u
xrk0 S0 VSS VSS rhigh w=0.5u l=209.6u                      ; keeper, 570 kohm
xrk1 S1 VSS VSS rhigh w=0.5u l=104.8u                      ; 285 kohm
xrk2 S2 VSS VSS rhigh w=0.5u l=52.4u                       ; 142 kohm
xrk3 S3 VSS VSS rhigh w=0.5u l=26.2u                       ; 71 kohm

* COUPLING INTO B
* The envelope goes into B DC-coupled, its average included, so nothing in the
* band's low edge has to settle after power-up or a level step. The two halves'
* quiescent currents cancel at R1T, and only their mismatch reaches B. RS gives
* the envelope loop a two-terminal element to cut, and keeps R1T's drain
* capacitance off B at RF.
xrs R1T B VSS rppd w=1u l=3.86u                            ; 1 kohm

* WIRE LOADS
* From the drawn core's extraction, each net's total rounded to 5 fF
xwg0 G0 VSS cparasitic c=65f
xws3 S3 VSS cparasitic c=50f
xws2 S2 VSS cparasitic c=40f
xwr R1T VSS cparasitic c=35f
xwlb ILB VSS cparasitic c=35f
xwg1 G1 VSS cparasitic c=35f
xws1 S1 VSS cparasitic c=25f
xws0 S0 VSS cparasitic c=20f
xwt T VSS cparasitic c=15f
xwt3 TRIM3 VSS cparasitic c=5f
xwt2 TRIM2 VSS cparasitic c=5f
xwt1 TRIM1 VSS cparasitic c=5f
xwt0 TRIM0 VSS cparasitic c=5f
.ends jt_lead
