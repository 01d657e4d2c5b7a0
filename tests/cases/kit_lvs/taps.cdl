* taps: one ntap1 and one ptap1
.SUBCKT taps PC VSS
RNTAP PC well ntap1 A=0.123p P=1.42u
RPTAP VSS sub! ptap1 A=0.126p P=1.44u
.ENDS
