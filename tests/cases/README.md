Inputs written for the tests (cielo-match's own, not from elsewhere).

- record_min.place.json: the smallest valid placement record, one cc2d row "AB" with its
  row-end dummies, written to schema 1 of src/cielo_match/record.py; test_record.py
  breaks copies of it one key at a time.
- record_garbled.place.json: a record cut off mid-object (not JSON).
