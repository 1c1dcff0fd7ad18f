* wirecap case: U1 and U12 are different nets, U1 = 2.25 fF and U12 = 11.25 fF, U1_2 is no unit net
C0 U0 0 1f
C1 U1 0 1f
C2 U2 0 1f
C3 U3 0 1f
C4 U4 0 1f
C5 U5 0 1f
C6 U6 0 1f
C7 U7 0 1f
C8 U8 0 1f
C9 U9 0 1f
C10 U10 0 1f
C11 U11 0 1f
C12 U12 0 1f
C20 U1__a VSS 1f
C21 U12__a VSS 10f
C22 U1__b U12__c 0.25f
C23 U1_2 0 100f
C24 U12x 0 100f
