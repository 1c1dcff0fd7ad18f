* wirecap case: the largest net comes last, U0 = 2 fF, U1 = 5 fF, U2 = 9 fF
C1 U0 0 2f
C2 U1 0 5f
C3 U2 0 9f
