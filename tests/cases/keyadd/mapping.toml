# Nets are local to a bit and qualified by it (d in bit 0 is d0, x_n is x0_n),
# and d[i], k[i] and y[i] are the bit's port bits. A gate takes nets driven by
# the gates above it, on its cell's input pins in order, and drives the net of
# its own name unless output names another net or gives one per pin as a table.
# The inverter pair after x is a balanced delay stage, so every output leaves at
# level 4.

[[bit]]
index = 0
gates = [
    {name = "d_true", cell = "ovphi__buf_2", inputs = ["d[i]"], output = "d"},
    {name = "d_complement", cell = "ovphi__inv_1", inputs = ["d[i]"], output = "d_n"},
    {name = "k_true", cell = "ovphi__buf_2", inputs = ["k[i]"], output = "k"},
    {name = "k_complement", cell = "ovphi__inv_1", inputs = ["k[i]"], output = "k_n"},
    {name = "p", cell = "ovphi__adcl_nand2_1", inputs = ["d", "k_n"]},
    {name = "q", cell = "ovphi__adcl_nand2_1", inputs = ["d_n", "k"]},
    {name = "x", cell = "ovphi__adcl_nand2_1", inputs = ["p", "q"]},
    {name = "x_n", cell = "ovphi__adcl_inv_1", inputs = ["x"]},
    {name = "y", cell = "ovphi__adcl_inv_1_matched", inputs = ["x_n"], output = "y[i]"},
]

[[bit]]
index = 1
gates = [
    {name = "d_true", cell = "ovphi__buf_2", inputs = ["d[i]"], output = "d"},
    {name = "d_complement", cell = "ovphi__inv_1", inputs = ["d[i]"], output = "d_n"},
    {name = "k_true", cell = "ovphi__buf_2", inputs = ["k[i]"], output = "k"},
    {name = "k_complement", cell = "ovphi__inv_1", inputs = ["k[i]"], output = "k_n"},
    {name = "p", cell = "ovphi__adcl_nand2_1_matched", inputs = ["d", "k_n"]},
    {name = "q", cell = "ovphi__adcl_nand2_1_matched", inputs = ["d_n", "k"]},
    {name = "x", cell = "ovphi__adcl_nand2_1_matched", inputs = ["p", "q"]},
    {name = "x_n", cell = "ovphi__adcl_inv_1", inputs = ["x"]},
    {name = "y", cell = "ovphi__adcl_inv_1_matched", inputs = ["x_n"], output = "y[i]"},
]

[[bit]]
index = 2
gates = [
    {name = "d_true", cell = "ovphi__buf_2", inputs = ["d[i]"], output = "d"},
    {name = "d_complement", cell = "ovphi__inv_1", inputs = ["d[i]"], output = "d_n"},
    {name = "k_true", cell = "ovphi__buf_2", inputs = ["k[i]"], output = "k"},
    {name = "k_complement", cell = "ovphi__inv_1", inputs = ["k[i]"], output = "k_n"},
    {name = "p", cell = "ovphi__adcl_nand2_1", inputs = ["d", "k_n"]},
    {name = "q", cell = "ovphi__adcl_nand2_1", inputs = ["d_n", "k"]},
    {name = "x", cell = "ovphi__adcl_nand2_1", inputs = ["p", "q"]},
    {name = "x_n", cell = "ovphi__adcl_inv_1", inputs = ["x"]},
    {name = "y", cell = "ovphi__adcl_inv_1_matched", inputs = ["x_n"], output = "y[i]"},
]

[[bit]]
index = 3
gates = [
    {name = "d_true", cell = "ovphi__buf_2", inputs = ["d[i]"], output = "d"},
    {name = "d_complement", cell = "ovphi__inv_1", inputs = ["d[i]"], output = "d_n"},
    {name = "k_true", cell = "ovphi__buf_2", inputs = ["k[i]"], output = "k"},
    {name = "k_complement", cell = "ovphi__inv_1", inputs = ["k[i]"], output = "k_n"},
    {name = "p", cell = "ovphi__adcl_nand2_1_matched", inputs = ["d", "k_n"]},
    {name = "q", cell = "ovphi__adcl_nand2_1_matched", inputs = ["d_n", "k"]},
    {name = "x", cell = "ovphi__adcl_nand2_1_matched", inputs = ["p", "q"]},
    {name = "x_n", cell = "ovphi__adcl_inv_1", inputs = ["x"]},
    {name = "y", cell = "ovphi__adcl_inv_1_matched", inputs = ["x_n"], output = "y[i]"},
]

# Spare ADCL gate for late fixes, its inputs tied low and its output open
[spare]
gates = [
    {name = "tie", cell = "ovphi__tie_1", inputs = [], output = {LO = "low"}},
    {name = "nand", cell = "ovphi__adcl_nand2_1", inputs = ["low", "low"], output = {}},
]
