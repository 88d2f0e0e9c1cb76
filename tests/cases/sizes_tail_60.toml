# gm_unit hand start design, sizes in um; w is the total width of all fingers, and a channel
# longer than 20 um is drawn as a chain of equal devices

[vtune]
bottom = 2.0
nominal = 2.4
top = 2.95

# degeneration units (one device from each source to the middle node) on each gate
[segments]
base = 1
band0 = 1
band1 = 2
nominal_band = 1

[device.input]
kind = "nfet"
w = 20
l = 14
nf = 4

[device.degen]
kind = "nfet"
w = 0.42
l = 20
nf = 1

[device.tail]
kind = "nfet"
w = 6
l = 60
nf = 1

[device.source]
kind = "pfet"
w = 8
l = 20
nf = 1

[device.cascode]
kind = "pfet"
w = 16
l = 4
nf = 2

# bench bias: tail and source replicas, and a cascode replica whose source sits
# cascode_head above VCM
[bias]
ibias = 1.28e-6
gm_target = 1.25e-6
cascode_head = 0.65

# lead capacitors: a square MIM unit of this side from each source node to VSS
[lead]
side_um = 5.5
