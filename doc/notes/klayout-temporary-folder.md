# Layout: side-by-side builds raced on the PCell library's scratch file

## Failure

One of two clean-clone runs of the whole sign-off ended SIGNOFF ERROR after 38 minutes. The two entries of the stage 3 fault rebuild the layout with `make layout`, and signoff builds faults side by side. In one of them KLayout stopped with FileNotFoundError while making a PCell, so the fault could not be built and the run had no verdict. The other run, of the same commit, passed.

## Cause

The kit's PCell library (sg13g2_pycell_lib, `__init__.py`) preprocesses each device module into a file of fixed name, `<module>_pre.py`, in `tempfile.gettempdir()`, imports it and deletes it. Two KLayout processes that load the library at the same time share that folder, so one can delete the file between the other's write and import. The window is short: 20 builds of the landed script, four at a time on 8 cores, all passed here, so the race shows only now and then, when the fault builds start together.

## Fix

Every KLayout call of the build runs with TMPDIR, TEMP and TMP set to a folder of its own, made with mkdtemp under build/tmp and removed afterwards: the PCell build in layout/tisal_core.py and the picture in `make layout-png`. Python's tempfile takes the folder from TMPDIR, so no two builds share the scratch file, in one tree or in copies side by side. Twelve builds, four at a time, passed after the change; the cover is two clean-clone runs of `.ci/run`, both of which build the three faults side by side.
