# gm_unit device sizes in um; w is the total width of all fingers

[vtune]
bottom = 1.7
nominal = 2.0
top = 2.95

[device.input]
kind = "nfet"
w = nan
l = 14
nf = 4

[device.degen]
kind = "nfet"
w = 1
l = 10
nf = 1

[device.tail]
kind = "nfet"
w = 3
l = 20
nf = 1

[device.source]
kind = "pfet"
w = 4
l = 20
nf = 1

[device.cascode]
kind = "pfet"
w = 16
l = 4
nf = 2

# bench bias: tail and source replicas and a diode that sets VCP
[bias]
ibias = 1.25e-6
gm_target = 1.25e-6
cascode_diode_w = 1
cascode_diode_l = 15
