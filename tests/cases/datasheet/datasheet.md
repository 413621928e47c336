# Datasheet (test case)

before
<!-- figures: written by scripts/datasheet.py from a signoff run; do not edit -->
old table
<!-- end of figures -->
after
