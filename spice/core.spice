.subckt jt_core B IN1 C E OUT VCAS IBD ILB ENV_H ICOPY VDD VSS
xamp B C E OUT VCAS VSS jt_amp
xdet B IN1 IBD IDET ICOPY ENV_H VDD VSS jt_det
xlead IDET B ILB VDD VSS jt_lead
.ends jt_core
