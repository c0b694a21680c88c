Reference mux pass error between the trip ladder and the comparator input

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ref_ladder.spice
.include $ROOT/cells/comparator.spice

.param hold = 20u
.param edge = 2n

VDD vdd 0 {vdd}

* LADDER
VLT vlts 0 1.4
RLT vlts vlt 100 $ regulator output
XLAD vlt 0 r0 r1 r2 r3 r4 ref_ladder

* SELECT DRIVERS
* The taps are selected in the order 85, 10, 105, 35 and 95 C, one hold each, so every read
* follows a step of at least 24 mV.
VA0 a0s 0 pwl(0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0)
VA1 a1s 0 pwl(0 0 {3*hold} 0 {3*hold+edge} {vdd} {4*hold} {vdd} {4*hold+edge} 0)
VA2 a2s 0 pwl(0 {vdd} {1*hold} {vdd} {1*hold+edge} 0)
VA3 a3s 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd})
VA4 a4s 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0)
RA0 a0s a0 1k
RA1 a1s a1 1k
RA2 a2s a2 1k
RA3 a3s a3 1k
RA4 a4s a4 1k
XI0 a0 0 0 vdd vdd sb0 sky130_fd_sc_hd__inv_1
XJ0 sb0 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1
XI1 a1 0 0 vdd vdd sb1 sky130_fd_sc_hd__inv_1
XJ1 sb1 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
XI2 a2 0 0 vdd vdd sb2 sky130_fd_sc_hd__inv_1
XJ2 sb2 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1
XI3 a3 0 0 vdd vdd sb3 sky130_fd_sc_hd__inv_1
XJ3 sb3 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1
XI4 a4 0 0 vdd vdd sb4 sky130_fd_sc_hd__inv_1
XJ4 sb4 0 0 vdd vdd s4 sky130_fd_sc_hd__inv_1

* MUX AND ITS LOAD
* The comparator is held in reset (clock low, enabled), VTEMP's side at a fixed 1.05 V.
XMUX vdd 0 r0 r1 r2 r3 r4 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 vrefsel ref_mux
VCM vtemp 0 1.05
XCMP vdd 0 0 vtemp vrefsel 0 cmp comparator

.control
set num_threads=1
save v(vrefsel) v(r0) v(r1) v(r2) v(r3) v(r4) v(s0) v(s1) v(s2) v(s3) v(s4) v(vdd)

* Leakage through a 350 kohm tap is microvolts, below the default integration noise.
option reltol=1e-6 vntol=1e-10 abstol=1e-15 method=gear
tran 0.05u 100u 0 0.5u

* ERROR AT THE END OF EACH HOLD
let hold = 20u
let vhalf = v(vdd)/2
let selected = (v(s0) gt vhalf)*v(r0) + (v(s1) gt vhalf)*v(r1) + (v(s2) gt vhalf)*v(r2) + (v(s3) gt vhalf)*v(r3) + (v(s4) gt vhalf)*v(r4)
let anysel = (v(s0) gt vhalf) + (v(s1) gt vhalf) + (v(s2) gt vhalf) + (v(s3) gt vhalf) + (v(s4) gt vhalf)
let err = v(vrefsel) - selected
let worst = 0
let found = 0
let k = 0
while k < 5
  let tread = (k + 1)*hold - 1u
  set tread = $&tread
  let ek = 99
  let sk = -1
  meas tran ek find err at=$tread > /dev/null
  meas tran sk find anysel at=$tread > /dev/null
  if ek < 99
    if sk > 0.5
      if sk < 1.5
        echo "read at $tread s: VREFSEL minus tap $&ek V"
        let found = found + 1
        if abs(ek) > worst
          let worst = abs(ek)
        end
      end
    end
  end
  let k = k + 1
end
let worstmv = worst*1000
if found = 5
  echo "pass_err_mv = $&worstmv"
end
.endc
.end
