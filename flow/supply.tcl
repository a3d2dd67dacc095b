# Join the capture delay cells to the supplies

# Lift the mark while the grid's connections are made
# global_connect skips a cell that is marked dont_touch, which left the three
# delay cells without VDD and VSS.
set delay_cells [get_cells capture_delay_*]
unset_dont_touch $delay_cells
global_connect
set_dont_touch $delay_cells
