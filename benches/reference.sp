* vilkey reference: trim law through the row feed into one enabled row

.param trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvssr vssr 0 0

* 20 nA bench current
iref 0 iref 20n
rref iref 0 1g
cref iref 0 1p

* trim code
vtrim0 trim0_drive 0 {trim0 * vddh}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {trim1 * vddh}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {trim2 * vddh}
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 {trim3 * vddh}
rtrim3 trim3_drive trim3 1k

* row 0 held enabled
* The trim law is read from the operating point, the settled DC current that a tester reads.
vrow row_drive 0 {vddh}
rrow row_drive row_en 1k

xref iref trim0 trim1 trim2 trim3 vbn 0 vilkey_reference
xpbias vbn feed vbp vdd vddh 0 vilkey_pbias
xrow row_en feed vgn en enb vddh vssr 0 vilkey_rowbias

.save i(vvssr) v(vbn)

.control
* row current and VBN at every code, kept in the constants plot
setplot const
let row = vector(16)
let bias = vector(16)
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8)
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  alterparam trim2 = $&bit2
  alterparam trim3 = $&bit3
  reset
  op
  let row_a = i(vvssr)
  let vbn_v = v(vbn)
  let const.row[const.code] = row_a * 1e9
  let const.bias[const.code] = vbn_v
  destroy
  setplot const
  let code = code + 1
end

* trim law figures
let monotonic = 1
let step_min = 100
let step_max = 0
let code = 1
while code < 16
  let step = 100 * (row[code - 1] / row[code] - 1)
  if step <= 0
    let monotonic = 0
  end
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
let ratio = row[0] / row[15]
let step_mean = 100 * (ratio ^ (1 / 15) - 1)
let row0 = row[0]
let row8 = row[8]
let row15 = row[15]
let vgs0 = bias[0]
let vgs8 = bias[8]
let vgs15 = bias[15]
echo "row_na_code0 = $&row0"
echo "row_na_code8 = $&row8"
echo "row_na_code15 = $&row15"
echo "trim_ratio = $&ratio"
echo "trim_step_mean_pct = $&step_mean"
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
echo "trim_monotonic = $&monotonic"
echo "ref_vgs_code0_v = $&vgs0"
echo "ref_vgs_code8_v = $&vgs8"
echo "ref_vgs_code15_v = $&vgs15"
.endc
.end
