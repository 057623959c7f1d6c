.subckt jt_lead IDET B ILB VDD VSS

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
xmp1 G1 G1 VDD VDD sg13_hv_pmos w=20u l=1u ng=5
xmp2 R1T G1 VDD VDD sg13_hv_pmos w=42u l=1u ng=10          ; K = 2.1, about 0.56 of the cancelling amplitude at tt on the drawn core

* LEAD NETWORK
xr1 R1T VSS VSS rppd w=1u l=58u                            ; R1, 15 kohm
xc1 B R1T cap_cmim w=78u l=78u                             ; C1, 9.1 pF, top plate on B, last so no DC reaches B
*                                                            C1 (R1 + B) is 141 ns and leads 13 degrees at 5 MHz
.ends jt_lead
