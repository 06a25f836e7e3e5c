* ============================================================================
* reference_source.inc  PMOS mirror feeding a reference pin from vcc
* ============================================================================
*
* Bench-only stand-in for the user's reference source, used by the reference
* tolerance runs outside CI. A 1:1 sg13_hv_pmos mirror is programmed by an
* ideal current into its diode side, and its output device runs from vcc into
* the pin. Each device is 100 fingers of 10 um at 1 um, so at 1.2 mA and
* slow_hot the output current stays within 1 % down to about 0.45 V across the
* output device (3 % at 0.3 V).
* Junction areas follow the kit's formula for an even finger count.

.subckt reference_source vcc out gnd iout=1m
XMDIO  gate  gate  vcc  vcc  sg13_hv_pmos w=1000u l=1u ng=100
+ as=193p ad=190p ps=1058.6u pd=1038u
XMOUT  out   gate  vcc  vcc  sg13_hv_pmos w=1000u l=1u ng=100
+ as=193p ad=190p ps=1058.6u pd=1038u
IPROG  gate  gnd   {iout}

* The operating point starts the gate near its working voltage. Started from
* zero, it failed once with NaN from the HBT self-heating (driver pin at 110 %
* and skew_fast_hot), where the ideal source converges. The nodeset is
* released before the point is solved.
.nodeset v(gate)=1.45
.ends reference_source
