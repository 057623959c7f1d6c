.subckt jt_lead IDET B ILB TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* GAIN CELL
* The detector's rise grows as 1/VT^2 towards the cold corners, faster than the
* fixed IM3 term it cancels. QL1 takes IDET and QL2 the same DC from ILB, and
* the pair QG1/QG2 at eight times their area splits its tail as IDET to ILB.
* The tail is the pair's own delta-VBE across RT, so the cell's gain rises with
* absolute temperature, and the test copy ahead of it stays free of that law.
xql1 IDET IDET VSS VSS npn13G2 Nx=1                        ; 10 uA, the detector's net output
xql2 ILB ILB VSS VSS npn13G2 Nx=1                          ; 10 uA from jt_bias, a copy of IREF
xqg1 G1 IDET T VSS npn13G2 Nx=8
xqg2 VDD ILB T VSS npn13G2 Nx=8
xrt T VSS VSS rppd w=1u l=10u                              ; 2.7 kohm, VT ln 8 at 20 uA, gain 0.68 at 27 C

* OUTPUT MIRROR
* At 0.5 um the pair sits near weak inversion, so xmp1's gm is close to its
* current over n VT: the trim's pole on G1 then follows the cell's current, not
* the MOS corner, and G1's own lag is small.
xmp1 G1 G1 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=2
xmp2 R1T G1 VDD VDD sg13_hv_pmos w=108u l=0.5u ng=6        ; K = 2.7, the untrimmed depth at code 1000

* ENVELOPE-PHASE TRIM
* A lag pole on G1, the mirror's baseband gate node, which carries no RF: xmp1's
* gm against a binary bank of unit MIMs, each bit's bottom plate switched to
* VSS by an nMOS whose gate takes its TRIM pin straight from VDDD. A keeper
* holds each free plate at VSS, its on-state voltage, so a code change moves no
* DC. The keepers go as 1/C, so every bit sees the same keeper against its
* reactance (about 2.2 times) and the bits stay binary weighted; the loss of
* the switched-off bits' keepers offsets the pole's cos loss, so the envelope's
* amplitude moves by well under 1 dB over the codes. rhigh, because an rppd
* keeper of this value carries enough capacitance to shunt the low bits.
xct0 G1 S0 cap_cmim w=10.1u l=10.1u                        ; bit 0, one unit of about 0.15 pF, 0.9 to 2 degrees at 5 MHz over the corners
xct1a G1 S1 cap_cmim w=10.1u l=10.1u                       ; bit 1, two units
xct1b G1 S1 cap_cmim w=10.1u l=10.1u
xct2a G1 S2 cap_cmim w=10.1u l=10.1u                       ; bit 2, four units
xct2b G1 S2 cap_cmim w=10.1u l=10.1u
xct2c G1 S2 cap_cmim w=10.1u l=10.1u
xct2d G1 S2 cap_cmim w=10.1u l=10.1u
xct3a G1 S3 cap_cmim w=10.1u l=10.1u                       ; bit 3, eight units
xct3b G1 S3 cap_cmim w=10.1u l=10.1u
xct3c G1 S3 cap_cmim w=10.1u l=10.1u
xct3d G1 S3 cap_cmim w=10.1u l=10.1u
xct3e G1 S3 cap_cmim w=10.1u l=10.1u
xct3f G1 S3 cap_cmim w=10.1u l=10.1u
xct3g G1 S3 cap_cmim w=10.1u l=10.1u
xct3h G1 S3 cap_cmim w=10.1u l=10.1u
xms0 S0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u          ; switches scale with their bits: each bit's
xms1 S1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u            ; on-resistance is a few percent of its
xms2 S2 TRIM2 VSS VSS sg13_hv_nmos w=2u l=0.45u            ; reactance at 5 MHz at 1.08 V of drive
xms3 S3 TRIM3 VSS VSS sg13_hv_nmos w=4u l=0.45u
xrk0 S0 VSS VSS rhigh w=0.5u l=152u                        ; keeper, 450 kohm
xrk1 S1 VSS VSS rhigh w=0.5u l=76u                         ; 225 kohm
xrk2 S2 VSS VSS rhigh w=0.5u l=38u                         ; 112 kohm
xrk3 S3 VSS VSS rhigh w=0.5u l=19u                         ; 56 kohm

* LEAD NETWORK
* C1 (R1 + B) leads by about 32 degrees at 5 MHz, the old 13 and what the
* trim's half range lags at code 1000, so that 1000 sits on the typical optimum.
* Two fifths of R1 are rhigh, whose falling resistance with temperature turns the
* lead against the rest of the path's drift from 27 C.
xr1 R1T R1M VSS rppd w=1u l=34.8u                          ; R1, 9 kohm of rppd
xr1h R1M VSS VSS rhigh w=1u l=4.24u                        ; and 6 kohm of rhigh
xc1 B R1T cap_cmim w=47.4u l=47.4u                         ; C1, 3.4 pF, top plate on B, last so no DC reaches B
.ends jt_lead
