# test_logic.py holds cocotb cases, which run inside the simulator through test_bench.py
collect_ignore = ["test_logic.py"]
