* wirecap case: capacitors on VSS and IREF only
C1 IREF 0 1f
C2 IREF VSS 2f
