import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import test_mismatch  # noqa: E402

with tempfile.TemporaryDirectory() as folder:
    wrong = test_mismatch.agreement_with_signoff_sim(Path(folder))
if wrong:
    print(f"outside the agreement: {', '.join(wrong)}", file=sys.stderr)
    sys.exit(1)
print(f"wrote {test_mismatch.AGREEMENT} and {test_mismatch.COST}")
