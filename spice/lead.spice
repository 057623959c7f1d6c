.subckt jt_lead IDET ENV_H B ILB VDD VSS

* INPUT MIRROR
xmn1 IDET IDET VSS VSS sg13_hv_nmos w=4u l=1u ng=1          ; about 5 uA/um with ILB, VGS 0.81 V (sg13_hv table)
xrj ILB IDET VSS rppd w=2u l=2u                            ; ILB joins IDET, so the mirror keeps its speed at no RF
xmn2 P1 IDET VSS VSS sg13_hv_nmos w=4u l=1u ng=1
xmp1 P1 P1 VDD VDD sg13_hv_pmos w=10u l=1u ng=2
xmp2 P2 P1 VDD VDD sg13_hv_pmos w=20u l=1u ng=4           ; K = 2, about 0.7 of the deepest cancellation at tt

* HELD COPY
* A copy of the output device whose gate sees the mirror through a 390 kHz
* low-pass: it carries the same DC, envelope rise included, but almost no 5 MHz.
xrf P1 PH VSS rppd w=0.5u l=400u                           ; 200 kohm, with xcf the low-pass; loads P1 by about 3 % at 5 MHz
xcf PH VDD cap_cmim w=37u l=37u                            ; 2 pF to VDD, so PH follows VDD at power-up and the copy starts off
xmp2h P2H PH VDD VDD sg13_hv_pmos w=20u l=1u ng=4          ; matches xmp2, same DC into R1 in both states

* STEERING
* ENV_H high sends the signal to R1 and the held copy to the dummy, low the
* reverse. R1 always carries one output's DC, so C1 keeps its charge.
xmpi ENV_L ENV_H VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xmni ENV_L ENV_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmson R1T ENV_L P2 VDD sg13_hv_pmos w=20u l=0.45u ng=2
xmsoff RDT ENV_H P2 VDD sg13_hv_pmos w=20u l=0.45u ng=2
xmhon RDT ENV_L P2H VDD sg13_hv_pmos w=20u l=0.45u ng=2
xmhoff R1T ENV_H P2H VDD sg13_hv_pmos w=20u l=0.45u ng=2

* LEAD NETWORK
xr1 R1T VSS VSS rppd w=1u l=38u                            ; R1, 10 kohm, sets the envelope voltage
xrd RDT VSS VSS rppd w=1u l=38u                            ; dummy of R1
xc1 R1T B cap_cmim w=78u l=78u                             ; C1, 9.1 pF, last so no DC reaches B
*                                                            C1 (R1 + B) is 96 ns and leads 18 degrees at 5 MHz, which cancels the
*                                                            lags of the detector, mirrors and B

* WIRE LOADS
xwr R1T VSS cparasitic c=10f
.ends jt_lead
