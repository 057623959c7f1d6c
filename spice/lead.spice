.subckt jt_lead IDET B ILB VDD VSS

* INPUT MIRROR
xmn1 IDET IDET VSS VSS sg13_hv_nmos w=4u l=1u ng=1          ; about 5 uA/um with ILB, VGS 0.81 V (sg13_hv table)
xrj ILB IDET VSS rppd w=2u l=2u                            ; ILB joins IDET, so the mirror keeps its speed at no RF
xmn2 P1 IDET VSS VSS sg13_hv_nmos w=4u l=1u ng=1
xmp1 P1 P1 VDD VDD sg13_hv_pmos w=20u l=1u ng=4
xmp2 R1T P1 VDD VDD sg13_hv_pmos w=45u l=1u ng=9           ; K = 2.25, about 0.6 of the cancelling amplitude at tt on the drawn core

* LEAD NETWORK
xr1 R1T VSS VSS rppd w=1u l=58u                            ; R1, 15 kohm
xc1 B R1T cap_cmim w=78u l=78u                             ; C1, 9.1 pF, top plate on B, last so no DC reaches B
*                                                            C1 (R1 + B) is 141 ns and leads 13 degrees at 5 MHz, placed from
*                                                            the on-off IM3 phasors so that the fast corners sit nearest the
*                                                            optimum
.ends jt_lead
