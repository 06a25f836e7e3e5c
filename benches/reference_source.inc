* ============================================================================
* reference_source.inc  PMOS mirror feeding a reference pin from vcc
* ============================================================================
*
* Bench-only stand-in for the user's reference source, used by the reference
* tolerance runs outside CI. A 1:1 sg13_hv_pmos mirror is programmed by an
* ideal current into its diode side, and its output device runs from vcc into
* the pin. Each device is 100 fingers of 10 um at 1 um, so the output device
* stays in saturation down to about 0.3 V across it at 1.2 mA and slow_hot.
* Junction areas follow the kit's formula for an even finger count.

.subckt reference_source vcc out gnd iout=1m
XMDIO  gate  gate  vcc  vcc  sg13_hv_pmos w=1000u l=1u ng=100
+ as=193p ad=190p ps=1058.6u pd=1038u
XMOUT  out   gate  vcc  vcc  sg13_hv_pmos w=1000u l=1u ng=100
+ as=193p ad=190p ps=1058.6u pd=1038u
IPROG  gate  gnd   {iout}
.ends reference_source
