# Layout: two PCell builds at once broke each other

A CI run's planted fault on the core failed in its build step, so signoff counted it as not caught: `layout/devices.py` stopped in the kit's PCell library with `FileNotFoundError: /tmp/bondpad_code_pre.py`. The two circuit faults build their layouts in two copies of the project at the same time.

## Cause

The kit's PCell library writes a preprocessed copy of each PCell module to a fixed name in the temporary folder and removes it once loaded. Two builds that load the library at the same moment share that name, and one removes the file while the other still reads it.

## Fix

`layout/parts.py` runs each PCell call with `TMPDIR` set to a folder of its own, which the library's `tempfile.gettempdir()` then uses.
