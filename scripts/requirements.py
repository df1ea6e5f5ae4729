import tomllib
from pathlib import Path

# The packages that gilvar imports and its test extra, for the build's virtual environment
project = tomllib.loads((Path(__file__).parent.parent / "pyproject.toml").read_text())["project"]
print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))
