import os
for k,v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"): print("#", k, v)
print(open(os.environ["SIGNOFF_HEADER"]).read())
print(open(os.environ["SIGNOFF_NETLIST"]).read())
print(os.getcwd(), os.listdir(os.environ["SIGNOFF_DIR"]))
print("x = 1")
