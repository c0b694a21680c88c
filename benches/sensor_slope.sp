sensor output slope from 0 to 110 C, sensor alone

VDD vdd 0 {vdd}

* SOURCES AT THE SENSOR PINS
VLT vlts 0 1.4
RLT vlts vlt 100 $ regulator output
VIN vins 0 1.243
RIN vins vin 5k $ trim mux and ladder tap
VEN en 0 {vdd}
VENB enb 0 0

XDUT vdd 0 vlt vin en enb vtemp sensor
CLOAD vtemp 0 2p $ test mux and comparator input

.control
set num_threads=1
dc temp 0 110 5

* LEAST-SQUARES SLOPE
* a sweep that came back short prints nothing, so the row fails
let t = "temp-sweep"
let v = v(vtemp)
let mt = mean(t)
let mv = mean(v)
let slope = 1000*mean((t - mt)*(v - mv))/mean((t - mt)*(t - mt))
let v0 = v[0]
let v110 = v[22]
echo "vtemp at 0 C $&v0 V, at 110 C $&v110 V"
if length(t) = 23
  echo "sensor_slope_mv_per_c = $&slope"
end
.endc
.end
