* sky130 high-resistance poly resistors, thermal noise in ngspice against 4kTR

* the two units of the design, each fed by its own current source
isense_wide 0 wide dc 1u ac 1
xwide wide 0 0 sky130_fd_pr__res_high_po_1p41 l=7.5 mult=1
isense_narrow 0 narrow dc 1u ac 1
xnarrow narrow 0 0 sky130_fd_pr__res_high_po_0p35 l=50 mult=1

.control
set noaskquit
set num_threads=1

* vectors made before the first analysis are seen from every plot
let wide_ohm = 0
let narrow_ohm = 0
let kelvin = 0

op
let wide_ohm = v(wide) / 1u
let narrow_ohm = v(narrow) / 1u
let kelvin = @r.xwide.x0.rbody[temp] + 273.15

* 1 kHz to 1 MHz, below the corner of the kit's parasitic capacitance. Each noise analysis
* leaves a spectrum plot and then a totals plot, so the two spectra are noise1 and noise3.
noise v(wide) isense_wide dec 1 1k 1meg
noise v(narrow) isense_narrow dec 1 1k 1meg

let four_kt = 4 * 1.380649e-23 * kelvin
let wide_expected = sqrt(four_kt * wide_ohm)
let narrow_expected = sqrt(four_kt * narrow_ohm)
let wide_nv_rthz = noise1.onoise_spectrum[0] * 1e9
let narrow_nv_rthz = noise3.onoise_spectrum[0] * 1e9
let wide_4ktr_nv_rthz = wide_expected * 1e9
let narrow_4ktr_nv_rthz = narrow_expected * 1e9
let wide_thermal_ratio = (noise1.onoise_spectrum[0] / wide_expected) ^ 2
let narrow_thermal_ratio = (noise3.onoise_spectrum[0] / narrow_expected) ^ 2
let wide_thermal_ratio_1meg = (noise1.onoise_spectrum[3] / wide_expected) ^ 2
let narrow_thermal_ratio_1meg = (noise3.onoise_spectrum[3] / narrow_expected) ^ 2
echo "temperature_k = $&kelvin"
echo "wide_ohm = $&wide_ohm"
echo "narrow_ohm = $&narrow_ohm"
echo "wide_nv_rthz = $&wide_nv_rthz"
echo "wide_4ktr_nv_rthz = $&wide_4ktr_nv_rthz"
echo "narrow_nv_rthz = $&narrow_nv_rthz"
echo "narrow_4ktr_nv_rthz = $&narrow_4ktr_nv_rthz"
echo "wide_thermal_ratio = $&wide_thermal_ratio"
echo "narrow_thermal_ratio = $&narrow_thermal_ratio"
echo "wide_thermal_ratio_1meg = $&wide_thermal_ratio_1meg"
echo "narrow_thermal_ratio_1meg = $&narrow_thermal_ratio_1meg"
.endc

.end
