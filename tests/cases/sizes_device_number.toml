device = 5
# gm_unit device sizes in um; w is the total width of all fingers

[vtune]
bottom = 1.7
nominal = 2.0
top = 2.95

# bench bias: tail and source replicas and a diode that sets VCP
[bias]
ibias = 1.25e-6
gm_target = 1.25e-6
cascode_diode_w = 1
cascode_diode_l = 15
