"""Phase-domain model of the vantank loop."""
