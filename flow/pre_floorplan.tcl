# Buffers of the synthesised netlist
# Synthesis puts a buffer in front of a port that is driven through a submodule's port, and each
# costs about 0.14 ns of the switch gates' output budget, so they all go.
remove_buffers
