* ophel-macro: calibrate with SLEEP high, write, read back, read power, standby and wake
.include ../spice/ophel_macro.spice
.include ../spice/array.spice
.include macro_harness.spice
.include macro_read_stim.spice

.control
save clk rst_n ready dout0 dout1 dout2 dout3 xmacro.xcore.sae
save xmacro.xcore.dl0 xmacro.xcore.dl1 xmacro.xcore.dl2 xmacro.xcore.dl3
save xmacro.xcore.dlb0 xmacro.xcore.dlb1 xmacro.xcore.dlb2 xmacro.xcore.dlb3
save vdd_macro#branch vref_bench#branch
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xmacro.xcore.xarray.xr{$row}c{$col}.q
  end
end
run

* WAVEFORMS
set wr_singlescale
set wr_vecnames
let sae = v(xmacro.xcore.sae)
let dl0 = v(xmacro.xcore.dl0)
let dl1 = v(xmacro.xcore.dl1)
let dl2 = v(xmacro.xcore.dl2)
let dl3 = v(xmacro.xcore.dl3)
let dlb0 = v(xmacro.xcore.dlb0)
let dlb1 = v(xmacro.xcore.dlb1)
let dlb2 = v(xmacro.xcore.dlb2)
let dlb3 = v(xmacro.xcore.dlb3)
let i_vdd = i(vdd_macro)
let i_vref = i(vref_bench)
wrdata macro.txt v(clk) v(rst_n) v(ready) v(dout0) v(dout1) v(dout2) v(dout3) sae dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 i_vdd i_vref

* STORAGE NODES WHEN THE POWER WINDOW OPENS
let opening = time ge t_power
let index = length(time) - mean(opening)*length(time)
echo "# storage nodes at the power window" > storage.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = v(xmacro.xcore.xarray.xr{$row}c{$col}.q)[index]
    echo "xr{$row}c{$col} $&value" >> storage.txt
  end
end
.endc
.end
