* wirecap case: port U1 carries no capacitance
.subckt empty VSS U0 U1
+ U2
C1 U0 0 1f
C2 U2 0 1f
.ends
