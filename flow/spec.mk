# Spec conformance (issue 10): the spec tsv and the benches' conditions against the given specification.
.PHONY: spec-check spec-check-test

spec-check: ## compare the spec tsv and the benches' conditions with ../shared/spec/fuse_reader_spec.md
	tclsh flow/spec_check.tcl

spec-check-test: ## spec-check's own test: the clean comparison passes, each case of tests/cases/spec fails with its message
	tclsh flow/spec_check_test.tcl
