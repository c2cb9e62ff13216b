Laiqor sequencer co-simulation smoke test

.option num_threads=1
.include $ROOT/spice/laiqor_digital.spice

.param period={1/3e6}
.param half={period/2}

* supply
vdvdd dvdd 0 {dvdd}

* clock through 100 ohm, first rising edge at half a period
vclock clock_source 0 pulse(0 {dvdd} {half} 1n 1n {half-1n} {period})
rclock clock_source clk 100
cclock clk 0 5f

* reset released in the idle half after the second rising edge
vreset reset_source 0 pwl(0 0 {2.2*period} 0 {2.2*period+1n} {dvdd})
rreset reset_source rst_n 1k

* decisions move a quarter period after falling edges
vhigh high_source 0 pulse(0 {dvdd} {1.25*period} 1n 1n {2*period-1n} {4*period})
rhigh high_source dhi 1k
vlow low_source 0 pulse(0 {dvdd} {2.25*period} 1n 1n {period-1n} {3*period})
rlow low_source dlo 1k

xdigital dvdd 0 clk rst_n dhi dlo
+ role_a0 role_a1 role_a2 role_a3 role_a4 role_b0 role_b1 role_b2 role_b3 role_b4 ota_rst cmp_sel rst
+ laiqor_digital input_delay=50p output_delay=50p edge=300p

* phase-driver latch inputs
cload_a0 role_a0 0 10f
cload_a1 role_a1 0 10f
cload_a2 role_a2 0 10f
cload_a3 role_a3 0 10f
cload_a4 role_a4 0 10f
cload_b0 role_b0 0 10f
cload_b1 role_b1 0 10f
cload_b2 role_b2 0 10f
cload_b3 role_b3 0 10f
cload_b4 role_b4 0 10f
cload_ota_rst ota_rst 0 10f
cload_cmp_sel cmp_sel 0 10f
cload_rst rst 0 10f

.save v(dvdd) v(role_a0) v(role_a1) v(role_a2) v(role_a3) v(role_a4)
+ v(role_b0) v(role_b1) v(role_b2) v(role_b3) v(role_b4) v(ota_rst) v(cmp_sel) v(rst) v(xdigital.valid)

.control
set num_threads=1
tran 0.2n 10.1u
linearize

* schedule by period (P0 to P11)
compose expected_a0 values 0 1 0 1 0 1 0 1 0 1 1 0
compose expected_a1 values 0 0 0 0 0 0 0 0 0 0 0 1
compose expected_a2 values 1 0 0 0 0 0 0 0 0 0 0 1
compose expected_a3 values 0 1 0 1 0 1 0 1 0 1 0 0
compose expected_a4 values 0 0 1 0 1 0 1 0 1 0 0 0
compose expected_b0 values 1 0 1 0 1 0 1 0 1 0 1 0
compose expected_b1 values 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_b2 values 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_b3 values 0 0 1 0 1 0 1 0 1 0 0 0
compose expected_b4 values 0 1 0 1 0 1 0 1 0 1 0 0
compose expected_ota values 1 1 1 1 1 1 1 1 1 1 1 0
compose expected_cmp values 1 0 0 0 0 0 0 0 0 0 0 0

let period = 1/3e6
let step = 0.2e-9
let threshold = 0.5 * v(dvdd)[0]
let errors = 0
let valid_count = 0
let samples = 0

* Reset is released through the synchroniser at the rising edge at 3.5 periods, in P10, so the
* rising edge at 4.5 periods starts P11.
let n = 1
while n < 25
  let p = n - 1 - 12 * floor((n - 1) / 12)
  let q = p + 1 - 12 * floor((p + 1) / 12)
  let start = (4.5 + n) * period
  let amplify_index = floor((start + 0.25 * period) / step + 0.5)
  let idle_index = floor((start + 0.75 * period) / step + 0.5)

  let errors = errors + abs((v(role_a0)[amplify_index] gt threshold) - expected_a0[p])
  let errors = errors + abs((v(role_a1)[amplify_index] gt threshold) - expected_a1[p])
  let errors = errors + abs((v(role_b0)[amplify_index] gt threshold) - expected_b0[p])
  let errors = errors + abs((v(role_b1)[amplify_index] gt threshold) - expected_b1[p])
  let errors = errors + abs((v(ota_rst)[amplify_index] gt threshold) - expected_ota[p])
  let errors = errors + abs((v(role_a2)[amplify_index] gt threshold) - expected_a2[p])
  let errors = errors + abs((v(role_a3)[amplify_index] gt threshold) - expected_a3[p])
  let errors = errors + abs((v(role_a4)[amplify_index] gt threshold) - expected_a4[p])
  let errors = errors + abs((v(role_b2)[amplify_index] gt threshold) - expected_b2[p])
  let errors = errors + abs((v(role_b3)[amplify_index] gt threshold) - expected_b3[p])
  let errors = errors + abs((v(role_b4)[amplify_index] gt threshold) - expected_b4[p])
  let errors = errors + abs((v(cmp_sel)[amplify_index] gt threshold) - expected_cmp[p])

  let errors = errors + abs((v(role_a0)[idle_index] gt threshold) - expected_a0[p])
  let errors = errors + abs((v(role_a1)[idle_index] gt threshold) - expected_a1[p])
  let errors = errors + abs((v(role_b0)[idle_index] gt threshold) - expected_b0[p])
  let errors = errors + abs((v(role_b1)[idle_index] gt threshold) - expected_b1[p])
  let errors = errors + abs((v(ota_rst)[idle_index] gt threshold) - expected_ota[p])
  let errors = errors + abs((v(role_a2)[idle_index] gt threshold) - expected_a2[q])
  let errors = errors + abs((v(role_a3)[idle_index] gt threshold) - expected_a3[q])
  let errors = errors + abs((v(role_a4)[idle_index] gt threshold) - expected_a4[q])
  let errors = errors + abs((v(role_b2)[idle_index] gt threshold) - expected_b2[q])
  let errors = errors + abs((v(role_b3)[idle_index] gt threshold) - expected_b3[q])
  let errors = errors + abs((v(role_b4)[idle_index] gt threshold) - expected_b4[q])
  let errors = errors + abs((v(cmp_sel)[idle_index] gt threshold) - expected_cmp[q])

  let errors = errors + (v(rst)[amplify_index] gt threshold) + (v(rst)[idle_index] gt threshold)

  let valid_count = valid_count + (v(xdigital.valid)[amplify_index] gt threshold)
  let samples = samples + 26
  let n = n + 1
end

echo "role_errors = $&errors"
echo "valid_count = $&valid_count"
echo "role_samples = $&samples"
.endc

.end
