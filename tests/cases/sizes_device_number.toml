device = 5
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

# bench bias: tail and source replicas, and a cascode replica whose source sits
# cascode_head above VCM
[bias]
ibias = 1.28e-6
gm_target = 1.25e-6
cascode_head = 0.65
