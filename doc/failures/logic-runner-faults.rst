Logic bench lost its project path and its planted fault
=======================================================

Two faults of the logic bench's runner (benches/logic/run.py) showed only
outside the engineer's own shell.

The runner handed the project's root to the simulator as PYTHONPATH in
cocotb's extra_env. cocotb's runner overwrites PYTHONPATH with the calling
process's sys.path, so the bench could not import winbidi.model in a clean
copy and cocotb wrote no results file (seen on a copy under /tmp with
``benches/logic/run.py --tests reset_outputs``). The runner now puts the
root and the bench folder at the head of its own sys.path before it starts
the simulator.

The runner also exited 1 whenever a test raised, even after it had printed
its figures. With the planted fault logic_trim_reset the reset test printed
unknown_outputs = 380, but the exit code made signoff treat the run as an
error, and the fault was reported as not caught in the clean-clone CI run at
b809b41. A test that raises is already counted in the failures figure, so
the runner now exits 0 once it has read the results, and exits 1 only when
the simulator, cocotb or a results file fails. In the CI run at 26505c3 the
fault is caught.
