* loop margin of a loop wired for positive feedback, which has no margin
* expect: fails
.param gain=1000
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
