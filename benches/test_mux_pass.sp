test mux pass error with the test buffer as load

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/test_buf.spice
.include $ROOT/cells/atest_io.spice

.param hold = 100u
.param edge = 2n

VDD vdd 0 {vdd}

* SOURCES AT THE MUX INPUTS
BVT vts 0 V = 1.33 - 3.5m*temper
RVT vts vtemp 10k $ sensor follower
VLT vlts 0 1.4
RLT vlts vlt 100 $ regulator output
VRS vrss 0 1.29
RRS vrss vrefsel 350k $ ladder tap
CRS vrefsel 0 2p $ comparator input capacitor

* SELECT DRIVERS
* Selects step IN1, IN0, IN2, IN1, one hold each, so every read follows a change.
VA0 a0s 0 pwl(0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0)
VA1 a1s 0 pwl(0 {vdd} {1*hold} {vdd} {1*hold+edge} 0 {3*hold} 0 {3*hold+edge} {vdd})
VA2 a2s 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0)
RA0 a0s a0 1k
RA1 a1s a1 1k
RA2 a2s a2 1k
XI0 a0 0 0 vdd vdd sb0 sky130_fd_sc_hd__inv_1
XJ0 sb0 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1
XI1 a1 0 0 vdd vdd sb1 sky130_fd_sc_hd__inv_1
XJ1 sb1 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
XI2 a2 0 0 vdd vdd sb2 sky130_fd_sc_hd__inv_1
XJ2 sb2 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1

* MUX AND ITS LOAD
* The buffer is enabled and in unity gain, with the ATEST pad and the tester on its output.
XMUX vdd 0 vtemp vlt vrefsel s0 s1 s2 sb0 sb1 sb2 sel test_mux
XBUF vdd 0 vdd 0 sel pad drv test_buf
XIO 0 drv pad atest_io
CTEST pad 0 20p
RTEST pad 0 1meg

.control
set num_threads=1
save v(sel) v(vtemp) v(vlt) v(vrefsel) v(s0) v(s1) v(s2) v(vdd)

* The default reltol leaves about 0.3 mV of integration noise on OUT, far above the leakage error,
* so the tolerances are tightened and gear integration is used.
option reltol=1e-6 vntol=1e-10 abstol=1e-15 method=gear
tran 0.1u 400u 0 1u

* ERROR AT THE END OF EACH HOLD
let hold = 100u
let vhalf = v(vdd)/2
let selected = (v(s0) gt vhalf)*v(vtemp) + (v(s1) gt vhalf)*v(vlt) + (v(s2) gt vhalf)*v(vrefsel)
let anysel = (v(s0) gt vhalf) + (v(s1) gt vhalf) + (v(s2) gt vhalf)
let err = v(sel) - selected
let worst = 0
let found = 0
let k = 1
while k < 4
  let tread = (k + 1)*hold - 2u
  set tread = $&tread
  let ek = 99
  let sk = -1
  meas tran ek find err at=$tread > /dev/null
  meas tran sk find anysel at=$tread > /dev/null
  if ek < 99
    if sk > 0.5
      if sk < 1.5
        echo "read at $tread s: OUT minus input $&ek V"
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
if found = 3
  echo "pass_err_mv = $&worstmv"
end
.endc
.end
