.subckt jt_core B C E OUT VCAS IBD ILB ENV_H ICOPY VDD VSS
X0 OUT xamp_cg C VSS sg13_hv_nmos ad=7.6p pd=40.38u as=7.6p ps=40.38u w=40u l=0.45u pre_layout=0
X1 OUT xamp_cg C VSS sg13_hv_nmos ad=7.6p pd=40.38u as=7.6p ps=40.38u w=40u l=0.45u pre_layout=0
X2 OUT xamp_cg C VSS sg13_hv_nmos ad=7.6p pd=40.38u as=7.6p ps=40.38u w=40u l=0.45u pre_layout=0
X3 C xamp_cg OUT VSS sg13_hv_nmos ad=7.6p pd=40.38u as=7.6p ps=40.38u w=40u l=0.45u pre_layout=0
X10 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X11 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X12 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X13 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X14 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X15 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X16 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X17 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X18 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X19 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X20 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X21 xdet_cs xdet_db VSS VSS npn13g2 nx=1
X30 xdet_cs xdet_db VSS VSS npn13g2 nx=4
X40 C B E VSS npn13g2 nx=8
X41 C B E VSS npn13g2 nx=8
X42 C B E VSS npn13g2 nx=8
X43 C B E VSS npn13g2 nx=8
X44 C B E VSS npn13g2 nx=8
X45 C B E VSS npn13g2 nx=8
X46 C B E VSS npn13g2 nx=8
X47 C B E VSS npn13g2 nx=8
X48 C B E VSS npn13g2 nx=8
X49 C B E VSS npn13g2 nx=8
X50 C B E VSS npn13g2 nx=8
X51 C B E VSS npn13g2 nx=8
X52 C B E VSS npn13g2 nx=8
X53 C B E VSS npn13g2 nx=8
X54 C B E VSS npn13g2 nx=8
X60 C B E VSS npn13g2 nx=8
X61 ICOPY xdet_nr VSS VSS npn13g2 nx=8
X62 idet IDET VSS VSS sg13_hv_nmos w=4u l=1u
.ends jt_core
