* blocks_ac.sp  small-signal runs of the PA for the model's bands and ports
.include spice/xfmr.spice
.include spice/krivane.spice

* ----------------------------------------------------------------------------
* Supply, bias and enable, as in the pcomp bench
* ----------------------------------------------------------------------------
vsup  vsup  0       {vdd}
lsup  vsup  vf      200p
rsup  vf    vs      0.5
vcc   vs    vcc_pa  0
ir1   vsup  iref1   {iref_driver}
ir2   vsup  iref2   {iref_output}
ven   enl   0       {vlogic}
ren   enl   en      500

* ----------------------------------------------------------------------------
* Differential sources at both ports, 50 ohm a side
* ----------------------------------------------------------------------------
vip   sip   0       dc 0 ac 0
eip   sin   0       sip 0 -1
rip   sip   in_p    50
rin   sin   in_n    50
vop   sop   0       dc 0 ac 0
eop   son   0       sop 0 -1
rop   sop   out_p   50
ron   son   out_n   50

* differential current into the output-stage bases
imp   0     xpa.out_in_p  dc 0 ac 0
imn   xpa.out_in_n  0     dc 0 ac 0

xpa   in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane

.control
set wr_vecnames
set wr_singlescale
op

* forward, 2 V of differential EMF at the input
alter vip ac = 1
ac lin 121 20g 110g
let es   = v(sip) - v(sin)
let vin  = v(in_p) - v(in_n)
let vbase = v(xpa.drv_in_p) - v(xpa.drv_in_n)
let vmid = v(xpa.out_in_p) - v(xpa.out_in_n)
let vout = v(out_p) - v(out_n)
let isec = -(l.xpa.x2.lsa#branch + l.xpa.x2.lsb#branch) / 2
wrdata forward.txt es vin vbase vmid vout isec
alter vip ac = 0

* 1 A of differential current into the output-stage bases
alter imp ac = 1
alter imn ac = 1
ac lin 121 20g 110g
let vmid = v(xpa.out_in_p) - v(xpa.out_in_n)
wrdata interstage.txt vmid
alter imp ac = 0
alter imn ac = 0

* reverse, 2 V of differential EMF at the output
alter vop ac = 1
ac lin 121 20g 110g
let es   = v(sop) - v(son)
let vout = v(out_p) - v(out_n)
wrdata reverse.txt es vout
.endc
.end
