# Put the project root on the import path of every test
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
