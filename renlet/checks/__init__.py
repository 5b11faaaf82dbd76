# Layout checks on GDS

from __future__ import annotations

from dataclasses import dataclass


class CheckError(Exception):
    """A cell that cannot be checked, or fails a check outright."""


@dataclass(frozen=True)
class Finding:
    cell: str
    text: str
    failed: bool = False

    def line(self) -> str:
        return f"FAIL {self.cell}: {self.text}" if self.failed else f"{self.cell}: {self.text}"
