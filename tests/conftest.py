import os

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("OMP_NUM_THREADS", "1")
