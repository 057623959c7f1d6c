.subckt jt_core B IN1 C E OUT VCAS IBD ILB ENV_H ICOPY TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
xamp B C E OUT VCAS VSS jt_amp
xdet B IN1 IBD IDET ICOPY ENV_H VDD VSS jt_det
xlead IDET B ILB TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS jt_lead
.ends jt_core
