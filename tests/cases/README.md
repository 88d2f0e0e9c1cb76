# Test cases

| file | made by |
|---|---|
| gm_unit_op_tt.txt | the name = number lines of build/handcalc/tt/op.out after `docladder handcalc --corner tt` |
| gmid_nfet_g5v0d10v5_tt.npz | `docladder gmid sweep --device nfet_g5v0d10v5 --corners tt --widths 1 --lengths 1,20 --vgs-step 0.1 --vsb 0,0.6 --out build/gmid_case`, then copied from build/gmid_case/nfet_g5v0d10v5_tt.npz |
