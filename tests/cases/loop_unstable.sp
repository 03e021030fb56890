* loop margin of an unstable ideal loop: gain 1e5, poles at 1 kHz, 1 MHz and 2 MHz (exact: -60.740 degrees at 5.707 MHz)
* expect: margin_deg -60.740 0.05
* expect: ugf_hz 5707394 10000
* expect: crossings 1 0
.param gain=-1e5
vfb fb 0 dc 0 ac 1
efirst first 0 fb 0 {gain}
rfirst first pole1 1k
cfirst pole1 0 159.155n
esecond second 0 pole1 0 1
rsecond second pole2 1k
csecond pole2 0 159.155p
ethird third 0 pole2 0 1
rthird third out 1k
cthird out 0 79.5775p
.control
ac dec 200 0.1 1g
let loop_gain = -v(out) / v(fb)
.include ../../benches/measure/loop_margin.ctl
print margin_deg ugf_hz crossings
.endc
.end
