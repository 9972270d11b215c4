from baftune import spice
c = spice.environment()
print(open(c["netlist"]).read()[:200])
print("f_low_ghz = 0.5")
print(c)
