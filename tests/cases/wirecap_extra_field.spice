* wirecap case: a capacitor line with a fifth field, which is not read
C1 U0 0 1f m=2
