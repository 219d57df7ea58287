import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import inl_percent, linear_range, read_points

nominal, injected, shaped, held = read_points((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
print(f"shaped_inl_pct = {inl_percent(injected, shaped, nominal=nominal):.4f}")
print(f"inl_pct = {inl_percent(injected, held, nominal=nominal):.4f}")
print(f"range_v = {linear_range(injected, held, nominal=nominal):.4f}")
