# Sizing tables

tables:
	python3 tools/tables.py
