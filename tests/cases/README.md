# Test cases

| file | made by |
|---|---|
| gm_unit_op_tt.txt | the name = number lines of build/handcalc/tt/op.out after `docladder handcalc --corner tt` |
| gmid_nfet_g5v0d10v5_tt.npz | `docladder gmid sweep --device nfet_g5v0d10v5 --corners tt --widths 1 --lengths 1,20 --vgs-step 0.1 --vsb 0,0.6 --out build/gmid_case`, then copied from build/gmid_case/nfet_g5v0d10v5_tt.npz |
| binary.toml | `printf '\x89PNG\r\n\x1a\n\x00\xff\xfe\xfd binary'`, a file that is not text, given where a TOML file or a netlist is read |
| sizes_w_nan.toml | `sed 's/^w = 20$/w = nan/' design/gm_unit/sizes.toml`, the input pair's width set to nan |
| sizes_device_number.toml | `{ echo "device = 5"; sed '/^\[device\./,/^$/d' design/gm_unit/sizes.toml; }`, a number where the device tables go |
| sizes_vtune_number.toml | `{ echo "vtune = 5"; sed '/^\[vtune\]/,/^$/d' design/gm_unit/sizes.toml; }`, a number where the V_TUNE table goes |
| netlist_cut.spice | `head -3 cells/gm_unit.spice`, a netlist cut off after its .subckt line |
| netlist_swapped_ports.spice | `sed 's/^\.subckt gm_unit INP INN /.subckt gm_unit INN INP /' cells/gm_unit.spice`, the two inputs swapped in the port list |
