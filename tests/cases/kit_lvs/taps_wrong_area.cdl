* taps: the ptap1 area doubled, so the compare must fail
.SUBCKT taps PC VSS
RNTAP PC well ntap1 A=0.123p P=1.42u
RPTAP VSS sub! ptap1 A=0.252p P=1.44u
.ENDS
