* wirecap case: the largest net comes first, U0 = 9 fF, U1 = 5 fF, U2 = 2 fF
C1 U0 0 9f
C2 U1 0 5f
C3 U2 0 2f
