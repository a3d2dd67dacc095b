# Keep the capture delay chain

# Stop the resizer from removing or resizing the delay cells
# They look like buffers to it, but they set the capture margin.
set_dont_touch [get_cells capture_delay_*]
