tolvane filter_core_ac: the core alone, cutoff by .ac with ideal tails and follower biases
* vin at mid range (vref plus 2 kOhm x 75 uA); every n is on out, so out follows vin at dc

vsup vdd 0 {vdd}
vin vin 0 dc 1.35 ac 1
it1 it1 0 10u
it2 it2 0 10u
it3 it3 0 10u
ib1 vdd ib_buf1 1.75u
ib2 vdd ib_buf2 1.75u
ib3 vdd ib_buf3 7.5u
xcore vdd 0 vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3 filter_core
cadc out 0 2p

* a cold op fails: start Newton between the typical and the cold state
.nodeset v(out)=1.35 v(xcore.w1)=1.35 v(xcore.w2)=1.35 v(it1)=0.65 v(it2)=0.65 v(it3)=0.65
.nodeset v(xcore.z1)=1.96 v(xcore.z2)=1.96 v(xcore.z3)=2.02
.nodeset v(xcore.x1.cp)=1.28 v(xcore.x1.cn)=1.28 v(xcore.x1.s1)=1.36 v(xcore.x1.vgn)=2.25
.nodeset v(xcore.x1.g1)={vdd-0.78} v(xcore.x1.vcp)={vdd-1.12} v(xcore.x1.a1)={vdd-0.27} v(xcore.x1.a2)={vdd-0.27}
.nodeset v(xcore.x2.cp)=1.28 v(xcore.x2.cn)=1.28 v(xcore.x2.s1)=1.36 v(xcore.x2.vgn)=2.25
.nodeset v(xcore.x2.g1)={vdd-0.78} v(xcore.x2.vcp)={vdd-1.12} v(xcore.x2.a1)={vdd-0.27} v(xcore.x2.a2)={vdd-0.27}
.nodeset v(xcore.x3.cp)=1.42 v(xcore.x3.cn)=1.42 v(xcore.x3.s1)=1.36 v(xcore.x3.vgn)=2.25
.nodeset v(xcore.x3.g1)={vdd-0.78} v(xcore.x3.vcp)={vdd-1.12} v(xcore.x3.a1)={vdd-0.27} v(xcore.x3.a2)={vdd-0.27}

* 1 TOhm from every node to ground: with it gmin stepping reaches the operating point at ss, -40 C
* on the extraction (whose npn13G2 keep the kit's self-heating node), where without it ngspice fell
* back to its transient op and the .ac read 2.373 MHz against 2.502 MHz from Newton; out and the
* cutoff agree with a run without the shunts started from nodesets at the solution within 0.0003 mV
* and 0.003 %
.option rshunt=1e12

.control
* only an operating point from Newton, gmin or source stepping is taken: ngspice's last resort, a
* transient, is cut to 1 ps so it cannot settle, and out then fails the 20 mV check below (a
* transient's end state had given .ac figures wrong by up to 30 %, schematic at tt and ss)
optran 1 1 1 1e-12 1e-12 0
op
let dev = 1e3 * (v(out) - v(vin))
echo "out_dev_mv = $&dev"
if abs(dev) < 20
  ac dec 100 100k 20meg
  meas ac g0 find vdb(out) at=100k
  let g3 = g0 - 3.0103
  meas ac fc when vdb(out)=$&g3
  let fc_mhz = fc / 1e6
  echo "fc_mhz = $&fc_mhz"
end
.endc
.end
