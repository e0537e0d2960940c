tolvane budget_systematic: the dark output offset split at its nodes, untrimmed, settled
* the dark channel at code 7 settled from a 10 us supply ramp, nodes averaged over 30 to 31 us;
* out - vref = (oa - vref) - (oa - vin)
* + (out - vin): the TIA's op-amp, the drop of VDBA1's base current across Ro, and VDBA1
.include spice/channel.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
ipd ph 0 0
vph iin ph 0
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)
cadc out 0 2p
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 0 t3 1k
xdut vdd 0 iin vref out t0 t1 t2 t3 channel
irep 0 rrep 10u
xrrep1 rrep rrep_1 0 rppd w=1u l=6.87u b=0 m=1
xrrep2 rrep_1 rrep_2 0 rppd w=1u l=6.87u b=0 m=1
xrrep3 rrep_2 0 0 rppd w=1u l=6.87u b=0 m=1

.save v(out) v(vref) v(xdut.vin) v(xdut.xtia.oa) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.control
tran 10n 31u uic
let vos = 1e3 * (v(out) - v(vref))
let tia = 1e3 * (v(xdut.xtia.oa) - v(vref))
let ro = 1e3 * (v(xdut.xtia.oa) - v(xdut.vin))
let vdba1 = 1e3 * (v(out) - v(xdut.vin))
let ib = 1e6 * (v(xdut.xbias.rb_p) - v(xdut.xbias.rb_m)) / (v(rrep) / 10u)
meas tran m_vos avg vos from=30u to=31u
meas tran m_tia avg tia from=30u to=31u
meas tran m_ro avg ro from=30u to=31u
meas tran m_vdba1 avg vdba1 from=30u to=31u
meas tran ib_ua avg ib from=30u to=31u
meas tran m_drift pp vos from=30u to=31u
* figures only with the bias in its window and out settled within 0.1 mV over the window
if ib_ua > 4 and ib_ua < 20 and m_drift < 0.1
echo "offset_mv = $&m_vos"
echo "tia_mv = $&m_tia"
echo "ro_drop_mv = $&m_ro"
echo "vdba1_mv = $&m_vdba1"
end
.endc
.end
