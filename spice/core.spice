.subckt jt_core B C E OUT VCAS IBD ILB ENV_H ICOPY VDD VSS
xamp B C E OUT VCAS VSS jt_amp
xdet B IBD IDET ICOPY VDD VSS jt_det
xlead IDET ENV_H B ILB VDD VSS jt_lead
.ends jt_core
