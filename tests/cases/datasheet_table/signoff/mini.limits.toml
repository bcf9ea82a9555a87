kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "read_access"
figure = "access.access_ns"
max = 3.0
unit = "ns"
about = "Read access"

[[spec]]
name = "bitline_split"
figure = "access.split_mv"
min = 50
unit = "mV"
about = "Bitline split"

[[spec]]
name = "offset_after_trim"
figure = "offset.offset_after_mv"
min = -12
max = 12
unit = "mV"
samples = 2
about = "Offset after trim"

[[spec]]
name = "offset_stretch"
figure = "offset.offset_after_mv"
min = -6
max = 6
unit = "mV"
stretch = true
about = "Offset after trim, stretch"

[[spec]]
name = "offset_before_trim"
figure = "offset.offset_before_mv"
unit = "mV"
stretch = true
about = "Offset before trim"

[[spec]]
name = "model_agreement"
figure = "model.access_error_pct"
max = 15
unit = "%"
about = "Model against transistors"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
about = "Sequencer bench"

[[spec]]
name = "flow_hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "Hold slack"
