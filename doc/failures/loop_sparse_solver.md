# Pump and DAC transient stalls with the default solver

The pump and cancellation DAC together ran 0.2 ns of transient in 100 s: about 25 Newton iterations a time point, 16 ms an iteration, most of it in matrix load and factor. Sparse 1.3, the default, handles the kit cells' parasitic networks badly. With `.options klu` the same 12 ns deck runs in 17 s at 3 iterations a time point, so every loop deck sets it.
