# a made-up limits file for the datasheet table's tests
[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[spec]]
name = "gain"
figure = "sparam.gain_db"
min = 15
unit = "dB"
about = "gain at 1.95 GHz"

[[spec]]
name = "mu"
figure = "sparam.mu_min"
min = 1.001
about = "least mu"

[[spec]]
name = "pq"
figure = "idle.p_mw"
max = 7
unit = "mW"
corners = ["tt"]
reason = "typical only"
samples = 3
about = "quiescent power"

[[spec]]
name = "pae_bo6"
figure = "drive.pae_bo6_pct"
min = 10
unit = "%"
stretch = true
about = "PAE 6 dB below P1dB"

[[spec]]
name = "model_pout"
figure = "model.pout_err_db"
max = 0.5
unit = "dB"
about = "model against transistors"
