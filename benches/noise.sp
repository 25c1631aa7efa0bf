pangap noise bench: output noise at the design codes and at the lowest slope code
.include netlist/pangap_core.spice
.include netlist/pangap.spice
.include benches/fixture.spice
.include benches/enabled.spice
.include benches/options.spice
.include benches/shunt.spice

vsupply supply 0 {vdd} ac 0
rsupply supply vdd 10
xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n pangap

.control
* figures go into the const plot, which later analyses leave in view
* a swept run makes two plots (density, integral), a one-point run one: noise1 to noise6 below
* design codes
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
noise v(vref) vsupply dec 20 10 100k
setplot const
let vn16 = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1]*1e9
let int16 = noise2.onoise_total*1e6

* per-device densities at 100 khz for the block shares
noise v(vref) vsupply lin 1 100k 100k 1
setplot noise3
print all > noise_share_16.txt

* lowest slope code, where vbe1 runs at a quarter of its current
alterparam slope=0
reset
op
let vref0_v = v(vref)
echo "vref_code0_v = $&vref0_v"
noise v(vref) vsupply dec 20 10 100k
setplot const
let vn0 = noise4.onoise_spectrum[length(noise4.onoise_spectrum) - 1]*1e9
let int0 = noise5.onoise_total*1e6
noise v(vref) vsupply lin 1 100k 100k 1
setplot noise6
print all > noise_share_0.txt
wrdata noise_density_16.txt noise1.onoise_spectrum
wrdata noise_density_0.txt noise4.onoise_spectrum

setplot const
echo "vn_100k_code16_nv = $&vn16"
echo "vn_100k_code0_nv = $&vn0"
echo "vn_int_code16_uv = $&int16"
echo "vn_int_code0_uv = $&int0"
let vn_100k_nv = vn16
if vn0 > vn16
  let vn_100k_nv = vn0
end
let vn_int_uv = int16
if int0 > int16
  let vn_int_uv = int0
end
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_int_uv = $&vn_int_uv"
.endc
.end
