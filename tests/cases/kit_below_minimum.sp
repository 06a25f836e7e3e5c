* =============================================================================
* kit_below_minimum.sp  kit devices outside the PDK limits, to be refused
* =============================================================================
* Each line marked refused holds exactly one device outside the kit's range.

.param lshort = 0.125u
.param wdeck  = 1u

* legal at its default, refused at the swept 0.2u
.subckt damped a b gnd wd=1u
XRD   a  b  gnd  rppd w={wd} l=1u b=0                  $ refused
.ends damped

* ----------------------------------------------------------------------------
* Resistors and capacitors
* ----------------------------------------------------------------------------
XR1   a  b  gnd  rppd w=1u l={2*lshort} b=0            $ refused
XR2   a  b  gnd  rhigh w=0.5u l=0.9u b=0               $ refused
XR3   a  b  gnd  rsil w=0.3u l=2u b=0                  $ refused
XR4   a  b  gnd  rppd w=1u l={nowhere} b=0             $ refused
XC1   a  b  cap_cmim w=1u l=10u                        $ refused
XC2   a  b  gnd  cap_rfcmim w=10u l=6.9u               $ refused

* ----------------------------------------------------------------------------
* HBT
* ----------------------------------------------------------------------------
XQ1   c  b  e  gnd  npn13G2 Nx=0                       $ refused
XQ2   c  b  e  gnd  npn13G2 Nx=11                      $ refused
XQ3   c  b  e  gnd  npn13G2 Nx=1.5                     $ refused

* ----------------------------------------------------------------------------
* MOS, width per finger
* ----------------------------------------------------------------------------
XM1   d  g  s  gnd  sg13_lv_nmos w=0.28u l=0.13u ng=2  $ refused
XM2   d  g  s  vdd  sg13_lv_pmos w=1u                  $ refused
+ l=0.12u ng=1
XM3   d  g  s  gnd  sg13_hv_nmos w=1u l=0.4u ng=1      $ refused
XM4   d  g  s  vdd  sg13_hv_pmos w=1u l=0.45u ng=0     $ refused
XM5   d  g  s  vdd  sg13_hv_pmos w=0.6u l=0.4u ng=3    $ refused

xd    a  b  gnd  damped wd={wdeck}

.control
foreach width 1u 0.2u
  alterparam wdeck = $width
  reset
  op
end
.endc
.end
