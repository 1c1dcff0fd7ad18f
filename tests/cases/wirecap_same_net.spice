* wirecap case: capacitors between pieces of one net are not counted, U0 = 1 fF and U1 = 3 fF
C1 U0__a U0__b 5f
C2 U0 U0__c 7f
C3 U0__a 0 1f
C4 U1 U1 9f
C5 U1__a VSS 3f
