* unit_slice: reference orbit, one unit, its switch cell and the rings
.include cs_seg.spice
.include cs_dummy.spice
.include sw_cell.spice
.subckt unit_slice VDD VSS IREF VCAS D OUTP OUTN
* reference orbit, diode connected
XR1 IREF IREF VSS cs_seg
XR2 IREF IREF VSS cs_seg
XR3 IREF IREF VSS cs_seg
* unit
XU1 UNIT IREF VSS cs_seg
XU2 UNIT IREF VSS cs_seg
XU3 UNIT IREF VSS cs_seg
* dummy ring
XD1 VSS cs_dummy
XD2 VSS cs_dummy
XD3 VSS cs_dummy
XD4 VSS cs_dummy
XD5 VSS cs_dummy
XD6 VSS cs_dummy
XD7 VSS cs_dummy
XD8 VSS cs_dummy
XD9 VSS cs_dummy
XD10 VSS cs_dummy
XD11 VSS cs_dummy
XD12 VSS cs_dummy
XD13 VSS cs_dummy
XD14 VSS cs_dummy
* switch
XSW UNIT D VCAS OUTP OUTN VDD VSS sw_cell
.ends
