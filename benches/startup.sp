* angle-rail power-up, supply ramp of ramp_s with the input at mid-supply

.param ramp_s=10u
.csparam ramp_time={ramp_s}

Vdd vdd 0 pwl(0 0 {ramp_s} {vdd})
Iib 0 ibias dc 2u
Vtrim trim 0 0

Vin src 0 {vdd/2}
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim angle_rail
Cload out 0 20p

.control
save v(src) v(out)
save @n.xdut.xsumming.xm27.nsg13_hv_pmos[ids] @n.xdut.xsumming.xm28.nsg13_hv_nmos[ids]
save @n.xdut.xsumming.xmsu1.nsg13_hv_nmos[ids]
save @n.xdut.xinput.xm3b.nsg13_hv_nmos[ids] @n.xdut.xinput.xm4b.nsg13_hv_nmos[ids]
save @n.xdut.xinput.xm1.nsg13_hv_pmos[ids] @n.xdut.xinput.xm2.nsg13_hv_pmos[ids]
let stop_time = ramp_time + 100u
let max_step = ramp_time / 200
if max_step > 200n
  let max_step = 200n
end
tran $&max_step $&stop_time uic
let floating = @n.xdut.xsumming.xm27.nsg13_hv_pmos[ids] + @n.xdut.xsumming.xm28.nsg13_hv_nmos[ids]
let start_branch = abs(@n.xdut.xsumming.xmsu1.nsg13_hv_nmos[ids])
let tail_n = @n.xdut.xinput.xm3b.nsg13_hv_nmos[ids] + @n.xdut.xinput.xm4b.nsg13_hv_nmos[ids]
let tail_p = @n.xdut.xinput.xm1.nsg13_hv_pmos[ids] + @n.xdut.xinput.xm2.nsg13_hv_pmos[ids]
wrdata startup v(src) v(out) floating start_branch tail_n tail_p
echo "ramp_time = $&ramp_time"
.endc
.end
