* loop margin of an ideal three-pole loop: gain 1000, poles at 1 kHz, 2 MHz and 20 MHz (exact: 63.009 degrees at 0.9094 MHz)
* expect: margin_deg 63.009 0.05
* expect: ugf_hz 909377 2000
* expect: crossings 1 0
.param gain=-1000
vfb fb 0 dc 0 ac 1
efirst first 0 fb 0 {gain}
rfirst first pole1 1k
cfirst pole1 0 159.155n
esecond second 0 pole1 0 1
rsecond second pole2 1k
csecond pole2 0 79.5775p
ethird third 0 pole2 0 1
rthird third out 1k
cthird out 0 7.95775p
.control
ac dec 200 0.1 1g
let loop_gain = -v(out) / v(fb)
.include ../../benches/measure/loop_margin.ctl
print margin_deg ugf_hz crossings
.endc
.end
