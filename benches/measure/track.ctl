* worst |out - inp| 1.5 us after each edge of the staircase, edges every 2 us from 2 us to 26 us
let deviation = v(out) - v(inp)
let worst = 0
let edges = 0
foreach sample 3.5u 5.5u 7.5u 9.5u 11.5u 13.5u 15.5u 17.5u 19.5u 21.5u 23.5u 25.5u 27.5u
  meas tran deviation_now find deviation at=$sample
  let edges = edges + 1
  if abs(deviation_now) > worst
    let worst = abs(deviation_now)
  end
end
let worst_mv = worst * 1000
