# Timed path cases

ebufn_light.toml and ebufn_wired.toml are the two timed paths through ebufn_2 that tests/test_timed.py runs in OpenSTA and ngspice. ebufn_light_fall.txt is the log of sta/timed_path.tcl run by `python -m coxtalk.timed` on ebufn_light with a falling 50 ps input and the committed tt library, taken by `cp` and kept as .txt because .log files are ignored. The tests read it as canned OpenSTA output.
