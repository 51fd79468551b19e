"""Findings, and the table and JSON that carry them."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Finding:
    cell: str
    check: str
    rule: str
    x: float
    y: float
    message: str


@dataclass
class Report:
    rules: str
    checks: list
    findings: list = field(default_factory=list)
    judged: dict = field(default_factory=dict)     # check: cells it ran on
    figures: dict = field(default_factory=dict)    # name: value
    notes: list = field(default_factory=list)

    def add(self, check, cells, findings):
        self.judged.setdefault(check, []).extend(cells)
        self.findings.extend(findings)

    def ordered(self):
        return sorted(self.findings, key=lambda item: (item.cell, item.check, item.rule, item.x, item.y, item.message))

    def table(self):
        header = ("cell", "check", "rule", "x", "y", "message")
        rows = [(item.cell, item.check, item.rule, f"{item.x:.3f}", f"{item.y:.3f}", item.message)
                for item in self.ordered()]
        widths = [max(len(row[column]) for row in [header] + rows) for column in range(5)]
        lines = []
        for row in [header] + rows:
            lines.append("  ".join(value.ljust(width) for value, width in zip(row[:5], widths)) + "  " + row[5])
        return "\n".join(lines)

    def summary(self):
        lines = []
        for check in self.checks:
            cells = self.judged.get(check, [])
            count = sum(1 for item in self.findings if item.check == check)
            lines.append(f"{check}: {len(cells)} cells, {count} finding{'' if count == 1 else 's'}")
        for name, value in sorted(self.figures.items()):
            lines.append(f"figure {name} = {value}")
        lines += [f"note: {note}" for note in self.notes]
        return "\n".join(lines)

    def as_dict(self):
        return {"rules": self.rules,
                "checks": self.checks,
                "judged": self.judged,
                "findings": [asdict(item) for item in self.ordered()],
                "figures": self.figures,
                "notes": self.notes}

    def write_json(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(self.as_dict(), indent=2) + "\n")
