cd . && bash -e -o pipefail -c 'PYTHONPATH=. python3 -m benches.tdc'
