# INT_RUN and CMP_EN share their next-state logic. Keep every flop so that opt_merge
# cannot fold them into one flop driving two ports.
yosys proc
yosys setattr -set keep 1 t:\$adff
