* playback $scenario: coupled net $net_name between IHP SG13G2 cells (transistor level)
* Rendered by urcouplingreduce/playback.py; fields are string.Template $$names, values SI.
* The cells come from sg13g2_stdcell.spice on the .spiceinit sourcepath (copied beside the deck).

.lib $corner_lib $corner
.include sg13g2_stdcell.spice
.include $net_file
.temp $temp

VVDD vdd 0 $vdd

* victim driver: Q rises at the first CLK rising edge (D high), falls at the next (D low)
VCLK clk 0 PWL($clk_wave)
VD d_vdrv 0 PWL($d_wave)
VRST rst_vdrv 0 PWL($rst_wave)
Xu_vdrv d_victim qn_vdrv clk d_vdrv rst_vdrv vdd 0 sg13g2_dfrbp_1

* aggressor drivers, inputs from PWL sources
VA1 a_agg1 0 PWL($a1_wave)
VA2 a_agg2 0 PWL($a2_wave)
Xu_agg1 d_agg1 a_agg1 vdd 0 sg13g2_buf_8
Xu_agg2 d_agg2 a_agg2 vdd 0 sg13g2_inv_4

* the coupled net: ports d_victim r_victim d_agg1 r_agg1 d_agg2 r_agg2
Xnet d_victim r_victim d_agg1 r_agg1 d_agg2 r_agg2 $net_name

* receivers (outputs left open, other inputs tied)
Xu_vrcv q_vrcv qn_vrcv r_victim 0 vdd vdd 0 sg13g2_dfrbp_1
Xu_a1rcv q_a1rcv 0 r_agg1 vdd vdd 0 sg13g2_dllrq_1
Xu_a2rcv gclk_a2rcv 0 r_agg2 0 vdd 0 sg13g2_slgcp_1

.save v(clk) v(d_victim) v(r_victim) v(d_agg1) v(r_agg1) v(d_agg2) v(r_agg2) v(a_agg1) v(a_agg2)
.tran $tstep $tstop 0 $tstep
.end
