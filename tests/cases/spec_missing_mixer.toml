# expect: missing field `mixer`
