{%- macro node_one() -%}
.param vcm={{ vcm }} ibias={{ bias.ibias }}

* supplies and bias, as tune_bias will give them
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vtune vtune 0 {{ vtune.nominal }}
ibn vdd vbn {ibias}
ibp vbp 0 {ibias}
ibc vcp 0 {ibias}
ibpc vbpc 0 {{ vbpc_ua }}u
vhead head vcm {{ bias.cascode_head }}
{% for row in replicas -%}
x{{ row.name|lower }} {{ row.drain|lower }} {{ row.gate|lower }} {{ row.source|lower }} {{ row.body|lower }} sky130_fd_pr__{{ row.device.kind }}_g5v0d10v5 w={{ row.device.w }} l={{ row.device.piece_l }} nf={{ row.device.nf }}
{% endfor -%}
xmbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
eseg0 vseg0 0 vtune 0 {{ nominal_band % 2 }}
eseg1 vseg1 0 vtune 0 {{ nominal_band // 2 }}

* node 1: the two input cells, its termination and the coupling from node 2, all on the cmfb
xin1 vcm vcm n1p n1n vtune vseg0 vseg1 vbn vcp g vdd 0 gm_unit
xin2 vcm vcm n1p n1n vtune vseg0 vseg1 vbn vcp g vdd 0 gm_unit
xterm n1p n1n n1n n1p vtune vseg0 vseg1 vbn vcp g vdd 0 gm_unit
xcouple vcm vcm n1n n1p vtune vseg0 vseg1 vbn vcp g vdd 0 gm_unit

* the cell that node 1 drives into node 2, whose outputs are held
v2p n2p vcm 0
v2n n2n vcm 0
xdrive n1p n1n n2p n2n vtune vseg0 vseg1 vbn vcp vbp vdd 0 gm_unit

* c1 as two anti-parallel kit MIM halves, and the bottom plate that each side carries
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w={{ half_side_um }} l={{ half_side_um }}
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w={{ half_side_um }} l={{ half_side_um }}
cbotp n1p 0 {{ bottom_ff }}f
cbotn n1n 0 {{ bottom_ff }}f

* cmfb, its loop broken at its output for double injection and stepped there for the transient
vddc vdd vddcm 0
xdut n1p n1n vcm x vbn vbpc vddcm 0 cmfb
vz x g dc 0 ac 0 pwl(0 0 20u 0 20.01u {{ step_mv }}m)
iz 0 g dc 0 ac 0

* a start for the operating point, which the integrator's gain otherwise reaches only by
* gmin stepping at every analysis
.nodeset v(n1p)={vcm} v(n1n)={vcm} v(xdut.int)={vcm} v(x)={vdd-1.45} v(g)={vdd-1.45}
{%- endmacro -%}
