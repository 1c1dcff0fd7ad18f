* wirecap case: the second capacitor's value does not parse
C1 U0 0 1f
C2 U1 0 1.5x
