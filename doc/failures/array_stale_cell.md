# Magic read back the previous array

After the bitline labels were moved, extraction reported each bitline port as open, with two labels at the old and new points that were not connected.

Cause: `load sram_array` reads sram_array.mag when the file exists in the working folder, so the script drew onto the cell that the previous run had saved, old labels included.

Fix: the layout script deletes build/layout before it draws, so every run starts from empty cells.
