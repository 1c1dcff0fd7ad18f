* wirecap case: ground and coupling capacitors on whole nets and pieces, U0 = 4 fF and U1 = 6.5 fF
.subckt sum VSS IREF U0 U1
R1 U0 U0__a1 10
C1 U0 0 1f
C2 U0__a1 VSS 2.5f
C3 U0__a2 U1 0.5fF
C4 U1 0 3000a
C5 U1__b VSS 2e-15
c6 IREF U1__b 0.001p
C7 IREF VSS 20f
.ends
