# The kit has no tap or end-cap cells: only cut the rows around the macros.
cut_rows -halo_width_x 4.0 -halo_width_y 4.0
