MOS gate capacitor against cap_cmim as the boost capacitor

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27

* NMOS gate on BIT_EN, source and drain on the bit line, bulk on the substrate
* 0.5 um square gives about the 3.6 fF of the 1.5 um cap_cmim in inversion.
Vgate bit_en 0 dc 0 ac 1
Vbl bl 0 dc 0
Vbulk bulk 0 dc 0
Xmos bl bit_en bl bulk sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* MIM of the column, top plate on its own bit line
Vmim_bl mim_bl 0 dc 0
XCb mim_bl bit_en cap_cmim w=1.5u l=1.5u

.control
option numdgt=4

* step BIT_EN over the swing of the boost edge with the bit line at ground
let bias = 0
while bias < 1.33
  alter vgate dc = $&bias
  ac lin 1 1meg 1meg
  let mos_ff = abs(imag(i(vbl))) / (2 * pi * 1meg) * 1e15
  let mim_ff = abs(imag(i(vmim_bl))) / (2 * pi * 1meg) * 1e15
  echo "bit_en_v = $&bias  mos_coupling_ff = $&mos_ff  mim_coupling_ff = $&mim_ff"
  let bias = bias + 0.1
end

* junction and depletion load that the MOS capacitor adds to the bit line
alter vgate dc = 0
alter vgate ac = 0
alter vbl ac = 1
ac lin 1 1meg 1meg
let bl_load_ff = abs(imag(i(vbulk))) / (2 * pi * 1meg) * 1e15
echo "mos_bl_to_substrate_ff_at_bit_en_0 = $&bl_load_ff"
alter vgate dc = 1.2
ac lin 1 1meg 1meg
let bl_load_ff = abs(imag(i(vbulk))) / (2 * pi * 1meg) * 1e15
echo "mos_bl_to_substrate_ff_at_bit_en_1v2 = $&bl_load_ff"
.endc
.end
