# Made-up circuits for the rule that forms the supply paths. A device is
# [kind, drain, gate, source, bulk], a capacitor [kind, top, bottom], a resistor
# [kind, plus, minus, bulk]. paths lists what the rule must give.

[[circuit]]
name = "a line and the devices it biases"
devices.MA = ["pmos", "a", "a", "VIN", "VIN"]
devices.MB = ["pmos", "x", "a", "VIN", "VIN"]
devices.MC = ["pmos", "y", "a", "VIN", "VIN"]
devices.MN = ["nmos", "x", "y", "VSS", "VSS"]
paths."a line" = ["MA", "MB", "MC"]

[[circuit]]
name = "a device biased from the line comes first"
devices.MB = ["pmos", "x", "a", "VIN", "VIN"]
devices.MA = ["pmos", "a", "a", "VIN", "VIN"]
paths."a line" = ["MB", "MA"]

[[circuit]]
name = "two lines stay apart"
devices.MA = ["pmos", "a", "a", "VIN", "VIN"]
devices.MB = ["pmos", "x", "a", "VIN", "VIN"]
devices.MD = ["pmos", "d", "d", "VIN", "VIN"]
devices.ME = ["pmos", "y", "d", "VIN", "VIN"]
paths."a line" = ["MA", "MB"]
paths."d line" = ["MD", "ME"]

[[circuit]]
name = "a line referenced to ground is no path of its own"
devices.MN = ["nmos", "b", "b", "VSS", "VSS"]
devices.MP = ["pmos", "x", "b", "VIN", "VIN"]
devices.MQ = ["pmos", "y", "b", "VIN", "VIN"]
paths.MP = ["MP"]
paths.MQ = ["MQ"]

[[circuit]]
name = "a diode whose source is off the supply makes no line"
devices.MA = ["pmos", "a", "a", "s", "VIN"]
devices.MB = ["pmos", "x", "a", "VIN", "VIN"]
paths.MA = ["MA"]
paths.MB = ["MB"]

[[circuit]]
name = "a capacitor and a resistor on the supply"
devices.C1 = ["cap", "VIN", "x"]
devices.R1 = ["res", "x", "VSS", "VIN"]
devices.C2 = ["cap", "x", "VSS"]
paths.C1 = ["C1"]
paths.R1 = ["R1"]

[[circuit]]
name = "nothing on the supply"
devices.MN = ["nmos", "x", "y", "VSS", "VSS"]
paths = {}
