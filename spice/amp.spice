.subckt jt_amp B C E OUT VCAS VSS

* QA: 16 x Nx=8 at 0.5 mA each
* 62.5 uA per Nx gives gm/IC 34.6 /V and fT 65 GHz at VCE 0.45 V (npn13G2
* table), far below the fT peak at 1.64 mA per Nx, so no high injection at ss_cold
xqa1 C B E VSS npn13G2 Nx=8
xqa2 C B E VSS npn13G2 Nx=8
xqa3 C B E VSS npn13G2 Nx=8
xqa4 C B E VSS npn13G2 Nx=8
xqa5 C B E VSS npn13G2 Nx=8
xqa6 C B E VSS npn13G2 Nx=8
xqa7 C B E VSS npn13G2 Nx=8
xqa8 C B E VSS npn13G2 Nx=8
xqa9 C B E VSS npn13G2 Nx=8
xqa10 C B E VSS npn13G2 Nx=8
xqa11 C B E VSS npn13G2 Nx=8
xqa12 C B E VSS npn13G2 Nx=8
xqa13 C B E VSS npn13G2 Nx=8
xqa14 C B E VSS npn13G2 Nx=8
xqa15 C B E VSS npn13G2 Nx=8
xqa16 C B E VSS npn13G2 Nx=8

* CASCODE
* 1600 um at 5 uA/um: gm/ID 9.8 /V, VGS 0.89 V at VSB 0.45 V (sg13_hv table).
* Written as the eight devices that are drawn, because the kit's card gives one
* 40-finger instance 38.5 ohm of gate resistance against 1 ohm for these eight.
* 40 um fingers, since each extracted finger is a device of its own in every run.
xmc1 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xmc2 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xmc3 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xmc4 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xmc5 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xmc6 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xmc7 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xmc8 OUT CG C VSS sg13_hv_nmos w=200u l=0.45u ng=5
xrg VCAS CG VSS rppd w=10u l=1u                            ; about 33 ohm damps the gate, so C to OUT coupling cannot make |S22| exceed 1 near 9 GHz
xcvcas VCAS VSS cap_cmim w=80u l=80u                       ; 9.6 pF, three times Cgs of xmc

* WIRE LOADS
* From the drawn core's extraction, each net's total rounded to 5 fF. The
* couplings between QA's and the cascode's nets are written between them.
xwb B VSS cparasitic c=70f
xwc C VSS cparasitic c=95f
xwe E VSS cparasitic c=65f
xwg CG VSS cparasitic c=80f
xwo OUT VSS cparasitic c=15f
xwv VCAS VSS cparasitic c=60f
xwco C OUT cparasitic c=85f                                ; sidewall of the cascode's source and drain strips
xwce C E cparasitic c=40f
xwcg C CG cparasitic c=35f
xwog OUT CG cparasitic c=30f
xwbe B E cparasitic c=30f
.ends jt_amp
