* =============================================================================
* kit_legal.sp  kit devices at or above the PDK minima, to be passed
* =============================================================================

.param wunit = 0.25u
.param scale = 1meg

.subckt cell a b gnd wr=2u lr=0.5u
.param lcap = {7u*2}
XRA   a  b  gnd  rppd w={wr} l={lr} b=0
XCA   a  b  gnd  cap_rfcmim w={lcap} l={lcap}
.ends cell

* ----------------------------------------------------------------------------
* Resistors and capacitors at their minima
* ----------------------------------------------------------------------------
XR1   a  b  gnd  rppd w={2*wunit} l=0.5u b=0       $ l=0.25u before
* XR9 a  b  gnd  rppd w=0.1u l=0.1u b=0
XR2   a  b  gnd  rhigh w=0.5u l=0.96u b=0
XR3   a  b  gnd  rsil w=0.5u l={scale*0.5p} b=0
XC1   a  b  cap_cmim w=1.14u l=1.14u
XC2   a  b  gnd  cap_rfcmim w=7u l=7U

* ----------------------------------------------------------------------------
* HBT at both ends of its range
* ----------------------------------------------------------------------------
XQ1   c  b  e  gnd  npn13G2 Nx=1
XQ2   c  b  e  gnd  npn13G2 Nx=10

* ----------------------------------------------------------------------------
* MOS at the minimum finger
* ----------------------------------------------------------------------------
XM1   d  g  s  gnd  sg13_lv_nmos w=0.3u l=0.13u ng=2
+ as=0.1p ad=0.1p ; l=0.1u would be refused
XM2   d  g  s  vdd  sg13_lv_pmos w = 0.15u l = 0.13u
XM3   d  g  s  gnd  sg13_hv_nmos w=0.6u l=0.45u ng=2
XM4   d  g  s  vdd  sg13_hv_pmos w=0.3u l=0.4u ng=1

xc    a  b  gnd  cell lr={2*wunit}

.control
foreach width 1u 2u
  alterparam wunit = $width
  reset
  op
end
.endc
.end
