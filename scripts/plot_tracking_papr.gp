heading = "Tracking of the 16-tone high-PAPR envelope\n"
bench = "papr bench"
start = 0.5
stop = 3.85
load "scripts/plot_tracking.gp"
