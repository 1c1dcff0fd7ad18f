* cs_seg with no device line
.subckt cs_seg DRAIN BIAS VSS
.ends
