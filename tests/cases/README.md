# Test cases

The netlist cases start from the hand start's netlist, rendered by
`python3 -m docladder.cli netlist gm_unit --sizes design/gm_unit/hand_start.toml --out build/hand_start.spice`.

| file | made by |
|---|---|
| gm_unit_op_tt.txt | `python3 -m docladder.cli handcalc --corner tt --sizes design/gm_unit/hand_start.toml --netlist build/hand_start.spice`, when the hand start's tail was 6 / 60 um as in sizes_tail_60.toml, after `python3 -m docladder.cli gmid sweep --device nfet_g5v0d10v5 --corners tt,ss,ff --jobs 3`, then a title line followed by the name = number lines of build/handcalc/tt/op.out (`grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$'`) |
| gmid_nfet_g5v0d10v5_tt.npz | `docladder gmid sweep --device nfet_g5v0d10v5 --corners tt --widths 1 --lengths 1,20 --vgs-step 0.1 --vsb 0,0.6 --out build/gmid_case`, then copied from build/gmid_case/nfet_g5v0d10v5_tt.npz |
| binary.toml | `printf '\x89PNG\r\n\x1a\n\x00\xff\xfe\xfd binary'`, a file that is not text, given where a TOML file or a netlist is read |
| sizes_w_nan.toml | `sed 's/^w = 20$/w = nan/' design/gm_unit/hand_start.toml`, the input pair's width set to nan |
| sizes_device_number.toml | `{ echo "device = 5"; sed '/^\[device\./,/^$/d' design/gm_unit/hand_start.toml; }`, a number where the device tables go |
| sizes_vtune_number.toml | `{ echo "vtune = 5"; sed '/^\[vtune\]/,/^$/d' design/gm_unit/hand_start.toml; }`, a number where the V_TUNE table goes |
| sizes_tail_60.toml | `sed -e 's/^w = 24$/w = 6/' -e 's/^l = 40$/l = 60/' design/gm_unit/hand_start.toml`, the hand start with its earlier tail of 6 / 60 um, a chain of three pieces, which the hand calculation's tests read |
| sizes_segments_17_units.toml | `sed 's/^band1 = 2$/band1 = 15/' design/gm_unit/hand_start.toml`, a [segments] table of 17 units where at most 16 fit |
| netlist_cut.spice | `head -3 build/hand_start.spice`, a netlist cut off after its .subckt line |
| netlist_swapped_ports.spice | `sed 's/^\.subckt gm_unit INP INN /.subckt gm_unit INN INP /' build/hand_start.spice`, the two inputs swapped in the port list |

The capacitor cases stand in for the cells in `docladder capacitors estimate`, so each node's differential capacitance can be counted by hand.

| file | made by |
|---|---|
| gm_unit_capacitors.spice | written by hand: gm_unit's ports with 100 fF from each output and 30 fF from each input to VSS |
| cmfb_capacitors.spice | written by hand: cmfb's ports with 1 pF across the inputs and 200 fF from each input to VSS |
| capacitors_cut.json | `head -c 120 design/lpf5_8k/capacitors.json`, a capacitor report cut off inside its generated_by line |
| lpf5_8k_no_ground.toml | written by hand: the filter's sizes with no grounded units, so that the estimate counts the stand-in cells alone |
