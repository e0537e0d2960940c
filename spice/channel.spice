* the monitor channel: tia, filter core, bias and trim dac
.subckt channel vdd vss iin vref out trim0 trim1 trim2 trim3
xtia vdd vss iin vref vin ib_tia iin tia
xcore vdd vss vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3 filter_core
xbias vdd vss iref ib_tia ib_buf1 ib_buf2 ib_buf3 bias
xdac vdd vss iref trim0 trim1 trim2 trim3 it1 it2 it3 dac

* estimated wire loads, 0.1 fF/um of metal 2 over substrate
cw_vin vin vss 10f
cw_iin iin vss 15f
cw_iref iref vss 20f
cw_ib_tia ib_tia vss 20f
cw_ib_buf1 ib_buf1 vss 20f
cw_ib_buf2 ib_buf2 vss 20f
cw_ib_buf3 ib_buf3 vss 20f
cw_it1 it1 vss 15f
cw_it2 it2 vss 15f
cw_it3 it3 vss 15f
.ends channel
