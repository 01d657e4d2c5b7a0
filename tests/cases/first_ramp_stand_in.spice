* stand-in pfal_buf for the first-ramp bench: the text of stand_in() in tests/cases/stand_in.py with its defaults
.subckt pfal_buf A A_N Y Y_N PC VSS
.model hold sw vt=-0.01 vh=0 ron=1k roff=1e15
SA MA A VSS PC hold
SAN MAN A_N VSS PC hold
CMA MA VSS 10f
CMAN MAN VSS 10f
BY Y VSS V = V(PC)*min(1, max(0, V(MA)/0.6)) + 0.2*max(0, 1 - V(A)/0.6)*max(0, 1 - V(PC)/0.1)
BYN Y_N VSS V = V(PC)*min(1, max(0, V(MAN)/0.6)) + 0.3*max(0, 1 - V(A_N)/0.6)*max(0, 1 - V(PC)/0.1)
RPC PC VSS 1meg
CPC PC VSS 10f
.ends
