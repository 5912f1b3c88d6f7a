# expect: missing field `mixer`
# without: [mixer]
# without: [mixer.ron]
