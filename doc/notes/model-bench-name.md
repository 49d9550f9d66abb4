# Model: `import model` found bench/model.py instead of the package

**Seen.** A script with bench/ first on sys.path (every bench: Python puts the script's folder first)
stopped at `from model import stateye` with "cannot import name 'stateye' from partially initialized
module 'model' (bench/model.py)".

**Cause.** The bench is bench/model.py and the package is model/; with bench/ ahead of the repository root,
`import model` is the bench file.

**Fix.** bench/model.py and model/export_logic.py put the repository root ahead of bench/ on sys.path and
import the package first: bench/lane.py, once imported, puts bench/ ahead again (a first fix that imported
lane before model failed the same way). bench/lane.py must put the root first before its `import model`.
The package imports bench's modules (common, prbs, tx, channel) by their own names, none of which is
`model`.
