# make datasheet ran its run note as a command

**Seen.** ``make datasheet RUN_NOTE='`.ci/run` on a clean clone ...'`` (2026-12-24) started `.ci/run` in the
checkout: the recipe put the note inside double quotes on the shell's command line, and the shell ran the
backquoted words as a command substitution. It reinstalled the venv's packages and ran make test's build,
logic, caps and pytest steps and the start of `signoff run signoff/welquad.toml` for about ten minutes
before it was stopped; the partial records it left in build/signoff were removed.

**Cause.** A free-text make variable expanded into a shell command line: backquotes, `$` and quotes in
the text are the shell's, not the text's.

**Fix.** The recipe hands the notes to benches/datasheet.py through the environment (target-specific
`export DATASHEET_RUN_NOTE = $(RUN_NOTE)`), which make passes as it is and the shell never parses. Checked
with a note holding a backquoted `touch` of a file, `$$HOME` and double quotes: the script's environment
held the text as written and no file was made (Makefile, commit 5c199f7).
