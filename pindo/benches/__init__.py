"""The project's benches: fmax and hold on extracted cells, the kit table and the taper study."""
