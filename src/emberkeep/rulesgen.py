import hashlib
import json
import re
import sys
from pathlib import Path

from . import BuildError, project_root
from .kit import KIT, kit_root

SOURCE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GENERATOR = "src/emberkeep/rulesgen.py"


def kit_version(kit: Path) -> str:
    """The kit ships no version file; its changelog's first release heading stands for it."""
    try:
        text = (kit / "CHANGELOG.md").read_text()
    except FileNotFoundError:
        raise BuildError(f"{kit}/CHANGELOG.md is missing, so the kit version is unknown") from None
    heading = re.search(r"^## \[(.+?)\]\s*-\s*(\S+)", text, re.M)
    if not heading:
        raise BuildError(f"{kit}/CHANGELOG.md has no release heading")
    return f"{heading.group(1)} {heading.group(2)}"


def generate() -> dict:
    kit = kit_root()
    source = kit / SOURCE
    try:
        raw = source.read_bytes()
    except FileNotFoundError:
        raise BuildError(f"{source} is missing") from None
    table = json.loads(raw)
    if "drc_rules" not in table:
        raise BuildError(f"{source}: no drc_rules table")
    return {
        "generator": GENERATOR,
        "kit": KIT,
        "kit_version": kit_version(kit),
        "source": SOURCE,
        "source_sha256": hashlib.sha256(raw).hexdigest(),
        "drc_rules": table["drc_rules"],
    }


def main() -> int:
    try:
        data = generate()
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = project_root() / "tech" / "sg13g2_rules.json"
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"{out.relative_to(project_root())}: {len(data['drc_rules'])} rules from {data['source']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
