"""Test set-up: the project's root is on the import path"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
